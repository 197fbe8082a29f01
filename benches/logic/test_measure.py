import copy
import os
import sys
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path[:0] = [os.path.dirname(os.path.dirname(HERE)), HERE]

import measure  # noqa: E402
from measure import RESET_VALUES, Sample, decode, unknown_fields  # noqa: E402
from model.params import load  # noqa: E402

CASES = os.path.join(os.path.dirname(os.path.dirname(HERE)), "tests", "cases", "model")


def params(name="retuned_typical"):
    return load(os.path.join(CASES, f"{name}.json"))


def sample(cycle, **fields):
    values = dict(RESET_VALUES, **fields)
    return Sample(**values, cycle=cycle, unknown=0)


def with_centres(centres):
    data = copy.deepcopy(params())
    for band, centre in centres.items():
        data["ring"]["bands"][str(band)]["frequency_hz"] = [centre * (1 + step) for step in (-0.1, -0.05, 0, 0.05, 0.1)]
    return data


class DecodeTest(unittest.TestCase):
    def test_fields(self):
        text = "10100101" + "1" + "0" + "1" + "0" + "1" + "110" + "011" + "0" + "1" + "0" + "1" + "1" + "0"
        found = decode(text, 7)
        self.assertEqual((found.prdata, found.pready, found.pslverr, found.locked, found.lol, found.cal_fail),
                         (0xA5, 1, 0, 1, 0, 1))
        self.assertEqual((found.band, found.k, found.n5, found.load, found.hold, found.fast, found.run, found.bias_en),
                         (6, 3, 0, 1, 0, 1, 1, 0))
        self.assertEqual((found.cycle, found.unknown), (7, 0))

    def test_unknown_bits_are_counted_by_field(self):
        text = "0000000x" + "1" + "z" + "0" * 15
        found = decode(text, 0)
        self.assertEqual(bin(found.unknown).count("1"), 2)
        self.assertEqual(unknown_fields(found.unknown), ["prdata", "pslverr"])
        self.assertEqual(unknown_fields(decode("0" * 24 + "x", 0).unknown), ["bias_en"])
        self.assertEqual(bin(decode("x" * 25, 0).unknown).count("1"), 25)


class BandTest(unittest.TestCase):
    def test_nearest_centre(self):
        typical = params()
        self.assertEqual(measure.band_choices(typical, 36), {4})
        self.assertEqual(measure.band_choices(typical, 40), {5})
        # bands 2 and 3 count 61.30 and 66.34 at W = 32, their midpoint 0.18 from 64
        self.assertEqual(measure.band_choices(typical, 32), {2, 3})

    def test_neighbour_within_one_count(self):
        # W = 36 counts 72 at 1.40625 GHz; centres at 70.6 and 73.8 counts are
        # 0.2 from the midpoint, at 70 and 76 counts 1.0 away
        target = 1.40625e9
        near = with_centres({3: target * 70.6 / 72, 4: target * 73.8 / 72})
        self.assertEqual(measure.band_choices(near, 36), {3, 4})
        far = with_centres({3: target * 69.9 / 72, 4: target * 76.2 / 72})
        self.assertEqual(measure.band_choices(far, 36), {3})
        swapped = with_centres({3: target * 67.8 / 72, 4: target * 74.1 / 72})
        self.assertEqual(measure.band_choices(swapped, 36), {4})


class LolTest(unittest.TestCase):
    period = 12.8e-9

    def test_known_answer(self):
        self.assertEqual(measure.flag_latency_cycles(1e-6, 1e-6 + 576 * self.period, self.period), 576)
        self.assertTrue(measure.flagged_in_time(1e-6, 1e-6 + 576 * self.period, self.period))

    def test_limit_is_the_first_full_window(self):
        self.assertEqual(measure.LOL_LIMIT_CYCLES, 1032)
        self.assertTrue(measure.flagged_in_time(0.0, 1032 * self.period, self.period))
        self.assertFalse(measure.flagged_in_time(0.0, 1033 * self.period, self.period))
        self.assertFalse(measure.flagged_in_time(0.0, 2 * 1032 * self.period, self.period))

    def test_no_flag_or_a_flag_before_the_error(self):
        self.assertFalse(measure.flagged_in_time(0.0, None, self.period))
        self.assertIsNone(measure.flag_latency_cycles(0.0, None, self.period))
        self.assertFalse(measure.flagged_in_time(1e-6, 1e-6 - self.period, self.period))


def sequence(words, loads, run=1):
    return [sample(cycle, k=(word - 32) % 8, n5=(word - 32) // 8, load=load, run=run)
            for cycle, (word, load) in enumerate(zip(words, loads))]


class LoadTest(unittest.TestCase):
    def test_good_sequence(self):
        trace = sequence([36, 36, 38, 38, 38, 38, 38], [0, 0, 0, 1, 0, 0, 0])
        self.assertEqual(measure.load_sequence_errors(trace, 2, 36, 38), [])
        self.assertEqual(measure.load_protocol_errors(trace), [])

    def test_late_or_long_load(self):
        late = sequence([36, 36, 38, 38, 38, 38, 38], [0, 0, 0, 0, 1, 0, 0])
        self.assertTrue(measure.load_sequence_errors(late, 2, 36, 38))
        long = sequence([36, 36, 38, 38, 38, 38, 38], [0, 0, 0, 1, 1, 0, 0])
        self.assertTrue(measure.load_sequence_errors(long, 2, 36, 38))
        self.assertIn("more than one cycle", measure.load_protocol_errors(long)[0])

    def test_word_moving_around_load(self):
        early = sequence([36, 38, 38, 38, 38, 38, 38], [0, 0, 0, 1, 0, 0, 0])
        self.assertIn("before the write", measure.load_sequence_errors(early, 2, 36, 38)[0])
        moved = sequence([36, 36, 38, 38, 37, 37, 37], [0, 0, 0, 1, 0, 0, 0])
        self.assertTrue(measure.load_sequence_errors(moved, 2, 36, 38))
        self.assertTrue(any("move around" in error for error in measure.load_protocol_errors(moved)))

    def test_change_without_load(self):
        trace = sequence([36, 36, 38, 38, 38, 38], [0, 0, 0, 0, 0, 0])
        self.assertIn("no load after", measure.load_protocol_errors(trace)[0])
        self.assertEqual(measure.load_protocol_errors(sequence([36, 38, 38, 38], [0, 0, 0, 0], run=0)), [])

    def test_short_trace(self):
        trace = sequence([36, 36, 38], [0, 0, 0])
        self.assertIn("not complete", measure.load_sequence_errors(trace, 2, 36, 38)[0])


class RunRiseTest(unittest.TestCase):
    def test_word_steady_as_run_rises(self):
        trace = sequence([33, 40, 40, 40], [0, 0, 0, 0], run=0)
        trace[2:] = [item._replace(run=1) for item in trace[2:]]
        self.assertEqual(measure.run_rise_errors(trace), [])

    def test_word_change_with_run(self):
        trace = sequence([33, 33, 40, 40], [0, 0, 0, 0], run=0)
        trace[2:] = [item._replace(run=1) for item in trace[2:]]
        self.assertEqual(measure.run_rise_errors(trace), ["k and n5 change at cycle 2, where run rises"])
        # a change one cycle after run rises is the load sequence's, not this one's
        late = sequence([33, 33, 33, 40], [0, 0, 0, 0], run=0)
        late[2:] = [item._replace(run=1) for item in late[2:]]
        self.assertEqual(measure.run_rise_errors(late), [])

    def test_falling_run_is_not_taken(self):
        trace = sequence([33, 33, 40, 40], [0, 0, 0, 0], run=0)
        trace[:2] = [item._replace(run=1) for item in trace[:2]]
        self.assertEqual(measure.run_rise_errors(trace), [])

    def test_short_trace(self):
        with self.assertRaises(ValueError):
            measure.run_rise_errors(sequence([33], [0], run=0))


def search_trace(bands, hold=1, cal_fail=0):
    return [sample(cycle, bias_en=1, hold=hold, band=band, cal_fail=cal_fail) for cycle, band in enumerate(bands)]


class SearchStartsTest(unittest.TestCase):
    def test_known_count(self):
        # BIAS, a search ending on band 0 with its recount, and one ending on band 7
        bands = [0] * 3 + [4] * 3 + [2] * 3 + [1] * 3 + [0] * 3 + [4] * 3 + [6] * 3 + [7] * 3
        self.assertEqual(measure.search_starts(search_trace(bands)), 2)
        self.assertEqual(measure.search_starts(search_trace([4, 4, 6, 7])), 1)

    def test_after_acquire_on_band_4(self):
        trace = search_trace([4] * 4, hold=0) + search_trace([4] * 4)
        self.assertEqual(measure.search_starts(trace), 1)
        self.assertEqual(measure.search_starts(search_trace([4] * 8, hold=0)), 0)

    def test_fail_on_band_4_is_not_a_search(self):
        trace = search_trace([4, 4, 6, 5]) + search_trace([4, 4], cal_fail=1) + search_trace([4, 4])
        self.assertEqual(measure.search_starts(trace), 2)
        self.assertEqual(measure.search_starts(search_trace([4, 4], cal_fail=1)), 0)

    def test_no_bias_no_search(self):
        trace = [sample(cycle, band=4) for cycle in range(4)]
        self.assertEqual(measure.search_starts(trace), 0)

    def test_empty(self):
        with self.assertRaises(ValueError):
            measure.search_starts([])


class WorstTest(unittest.TestCase):
    def test_both_orders(self):
        self.assertEqual(measure.worst({32: 3.5, 33: 4.1}), (33, 4.1))
        self.assertEqual(measure.worst({32: 4.1, 33: 3.5}), (32, 4.1))
        self.assertEqual(measure.least({32: 5.2, 33: 8.0}), (32, 5.2))
        self.assertEqual(measure.least({32: 8.0, 33: 5.2}), (33, 5.2))
        self.assertEqual(measure.worst({35: 1.0, 34: 1.0}), (34, 1.0))

    def test_missing_or_garbled(self):
        with self.assertRaises(ValueError):
            measure.worst({})
        with self.assertRaises(ValueError):
            measure.worst({32: None})
        with self.assertRaises(ValueError):
            measure.least({32: float("nan")})


def record(case, set_name, finished=True, checks=(), **values):
    data = {"case": case, "set": set_name, "finished": finished, "values": values,
            "checks": [{"check": name, "passed": passed, "seen": ""} for name, passed in checks]}
    return data


class FiguresTest(unittest.TestCase):
    def model_records(self):
        records = []
        for word, time, span in ((32, 3.7, 6.9), (33, 4.2, 8.8), (34, 3.9, 5.4)):
            records.append(dict(record("coldstart", "slow", coldstart_us=time, span_left_pct=span), word=word))
            records.append(dict(record("lol", "slow", missed=word - 32, false=int(word == 33)), word=word))
        return records

    def test_model_set(self):
        found = measure.figures(self.model_records(), "model")
        self.assertEqual((found["coldstart_us"], found["coldstart_word"]), (4.2, 33))
        self.assertEqual(found["search_span_left_pct"], 5.4)
        self.assertEqual((found["lol_missed"], found["lol_false"]), (3, 1))
        self.assertEqual((found["failures"], found["cases_run"], found["cases_unfinished"]), (0, 6, 0))

    def test_unfinished_case_leaves_its_figure_out(self):
        records = self.model_records()
        records[2] = dict(record("coldstart", "slow", finished=False, checks=[("case finished", False)]), word=33)
        found = measure.figures(records, "model")
        self.assertNotIn("coldstart_us", found)
        self.assertEqual((found["failures"], found["cases_unfinished"]), (1, 1))

    def test_logic_set(self):
        records = [
            record("reset", "typical", unknown_outputs=0),
            record("cal_fail", "typical", flagged=1), record("cal_fail", "slow", flagged=0,
                                                             checks=[("cal_fail rises", False)]),
            dict(record("coldstart", "typical", coldstart_us=3.6, span_left_pct=7.0), word=32),
            dict(record("coldstart", "typical", coldstart_us=3.5, span_left_pct=6.5), word=33),
            record("bus", "typical", checks=[("read of 6 refused", False), ("WORD resets to 40", True)]),
        ]
        found = measure.figures(records, "logic")
        self.assertEqual((found["failures"], found["cal_fail_flagged"], found["unknown_outputs"]), (2, 1, 0))
        self.assertEqual((found["coldstart_us_typical"], found["coldstart_word_typical"]), (3.6, 32))
        self.assertEqual(found["search_span_left_pct_typical"], 6.5)

    def test_reset_case_missing(self):
        self.assertNotIn("unknown_outputs", measure.figures([record("bus", "typical")], "logic"))

    def test_model_set_takes_one_set(self):
        records = self.model_records() + [dict(record("coldstart", "fast", coldstart_us=1.0), word=32)]
        with self.assertRaises(ValueError):
            measure.figures(records, "model")


if __name__ == "__main__":
    unittest.main()
