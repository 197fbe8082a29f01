import json
import unittest

import numpy as np

from model import analog
from model.analog import Analog, Outputs, settling_time, span_left_pct
from model.loop import tuning, word_frequency
from model.params import ParameterError
from model.tests.common import Written, changed, raw
from model.timedomain import Unsettled, lock_control


def started(ring_s=100e-9):
    return changed("retuned_typical", lambda d: d["startup"].update(ring_s=ring_s))


def run(side, periods, outputs=None, reference=True):
    toggles = []
    for _ in range(periods):
        toggles += side.step(outputs if reference else None, reference)
    return toggles


def rising(toggles):
    return [time for time, level in toggles if level == 1]


class RingTest(unittest.TestCase):
    def test_held_ring_runs_at_the_band_centre_over_16(self):
        params = started()
        for band in (0, 4, 7):
            side = Analog(params)
            toggles = run(side, 400, Outputs(bias_en=1, band=band))
            centre = float(tuning(params, band)(0.0))
            edges = rising(toggles)
            expected = 100e-9 + (8 + 16 * np.arange(len(edges))) / centre
            self.assertLess(np.max(np.abs(np.array(edges) - expected)), 1e-15)
            self.assertEqual(len(edges), int((400 * side.tref - 100e-9) * centre / 16 + 0.5))
            self.assertEqual([level for _, level in toggles[:4]], [1, 0, 1, 0])

    def test_no_edges_before_the_ring_starts_nor_after_bias_falls(self):
        side = Analog(started(250e-9))
        run(side, 3, Outputs())
        toggles = run(side, 200, Outputs(bias_en=1, band=2))
        first = 3 * side.tref + 250e-9
        centre = float(tuning(side.params, 2)(0.0))
        self.assertAlmostEqual(toggles[0][0], first + 8 / centre, delta=1e-15)
        self.assertEqual(run(side, 50, Outputs(bias_en=0, band=2)), [])
        self.assertEqual(side.frequency(), 0.0)

    def test_set_without_ring_start_fails(self):
        with self.assertRaises(ParameterError):
            Analog(changed("retuned_typical", lambda d: None))

    def test_dead_ring_gives_no_edges(self):
        side = Analog(started(), dead=True)
        self.assertEqual(run(side, 200, Outputs(bias_en=1, band=7)), [])

    def test_scaled_ring(self):
        side = Analog(started(), scale=0.6)
        edges = rising(run(side, 400, Outputs(bias_en=1, band=7)))
        centre = 0.6 * float(tuning(side.params, 7)(0.0))
        self.assertAlmostEqual((edges[-1] - edges[0]) / (len(edges) - 1), 16 / centre, delta=1e-15)

    def test_band_change_keeps_the_phase(self):
        side = Analog(started(0.0 + 1e-12))
        first = run(side, 100, Outputs(bias_en=1, band=1))
        second = run(side, 100, Outputs(bias_en=1, band=6))
        low, high = (float(tuning(side.params, band)(0.0)) for band in (1, 6))
        # the toggle that straddles the change has part of its 8 cycles on each band
        change = 100 * side.tref
        gap = second[0][0] - first[-1][0]
        done = (change - first[-1][0]) * low
        self.assertAlmostEqual(gap, change - first[-1][0] + (8 - done) / high, delta=1e-15)
        self.assertEqual(first[-1][1] ^ second[0][1], 1)


class ForcedTest(unittest.TestCase):
    def test_forced_rate_is_exact_and_the_loop_keeps_running(self):
        side = Analog(started())
        run(side, 100, Outputs(bias_en=1, band=4))
        ring = 1.005 * word_frequency(side.params, 36)
        side.force(ring)
        edges = rising(run(side, 1000, Outputs(bias_en=1, band=4)))
        spacing = np.diff(edges)
        self.assertLess(np.max(np.abs(spacing - 16 / ring)), 1e-15)
        self.assertAlmostEqual(side.frequency(), float(tuning(side.params, 4)(0.0)), delta=1e-3)
        side.release()
        edges = rising(run(side, 200, Outputs(bias_en=1, band=4)))
        self.assertAlmostEqual(edges[-1] - edges[-2], 16 / float(tuning(side.params, 4)(0.0)), delta=1e-15)


class WordTest(unittest.TestCase):
    def test_word_register(self):
        side = Analog(started())
        steps = [
            (Outputs(bias_en=1, run=0, k=3, n5=0), 35),
            (Outputs(bias_en=1, hold=0, run=1, k=3, n5=0), 35),
            (Outputs(bias_en=1, hold=0, run=1, k=5, n5=0), 35),
            (Outputs(bias_en=1, hold=0, run=1, k=5, n5=0, load=1), 37),
            (Outputs(bias_en=1, hold=0, run=1, k=0, n5=1), 37),
            (Outputs(bias_en=1, hold=1, run=0, k=0, n5=1), 40),
            (Outputs(bias_en=1, hold=1, run=0, k=1, n5=0), 33),
        ]
        for outputs, word in steps:
            side.step(outputs)
            self.assertEqual((side.word, side.loop.word), (word, word), outputs)

    def test_hold_follows_hold_or_not_run(self):
        side = Analog(started())
        for hold, run_, held in ((1, 1, True), (0, 0, True), (1, 0, True), (0, 1, False)):
            side.step(Outputs(bias_en=1, hold=hold, run=run_))
            self.assertEqual(side.loop.hold, held)


class ReferenceTest(unittest.TestCase):
    def test_stopped_reference_drives_the_control_down(self):
        params = started()
        side = Analog(params)
        locked = Outputs(bias_en=1, hold=0, run=1, band=4, k=4, n5=0)
        run(side, 100, Outputs(bias_en=1, band=4, k=4, n5=0))
        run(side, 1500, locked)
        settled = side.control()
        self.assertAlmostEqual(settled, lock_control(params, 4, 36), delta=2e-3)
        controls = []
        for _ in range(20):
            side.step(None, reference=False)
            controls.append(side.control())
        self.assertTrue(all(b < a for a, b in zip([settled] + controls, controls)))
        # 2 Icp into C1 + C2 is about 0.9 V/us, 58 mV over 64 ns
        self.assertLess(controls[-1], settled - 0.03)
        self.assertLess(side.frequency(), word_frequency(params, 36) * 0.99)

    def test_outputs_need_a_reference_edge(self):
        side = Analog(started())
        with self.assertRaises(ValueError):
            side.step(Outputs(bias_en=1), reference=False)


class SettlingTest(unittest.TestCase):
    def test_known_answer(self):
        frequencies = [1.001e9] * 10 + [1.00005e9] * 600
        self.assertEqual(settling_time(frequencies, 1.0, 1e9, 0.0), 10.0)
        self.assertEqual(settling_time(frequencies, 1.0, 1e9, 4.5), 5.5)
        self.assertEqual(settling_time(frequencies, 1.0, 1e9, 20.0), 0.0)

    def test_tolerance_is_100_ppm_either_way(self):
        frequencies = [1e9] * 5 + [1e9 * (1 - 150e-6)] + [1e9 * (1 + 90e-6)] * 600
        self.assertEqual(settling_time(frequencies, 2.0, 1e9, 0.0), 12.0)
        doubled = [2 * value for value in frequencies]
        with self.assertRaises(Unsettled):
            settling_time(doubled, 2.0, 1e9, 0.0)

    def test_late_excursion_counts(self):
        frequencies = [1e9] * 600 + [0.5e9] + [1e9] * 600
        self.assertEqual(settling_time(frequencies, 1.0, 1e9, 0.0), 601.0)

    def test_unconfirmed_and_missing(self):
        with self.assertRaises(Unsettled):
            settling_time([1.001e9] * 10 + [1e9] * 500, 1.0, 1e9, 0.0)
        with self.assertRaises(Unsettled):
            settling_time([1e9] * 600 + [float("nan")], 1.0, 1e9, 0.0)
        with self.assertRaises(ValueError):
            settling_time([], 1.0, 1e9, 0.0)


class SpanTest(unittest.TestCase):
    def curve(self, low, high):
        def change(data):
            data["reference_hz"] = 250e6
            points = np.linspace(low, high, 5)
            data["ring"]["bands"]["0"]["frequency_hz"] = [float(value) for value in points]
        return changed("retuned_typical", change)

    def test_known_answer_either_side(self):
        self.assertAlmostEqual(span_left_pct(self.curve(0.9e9, 1.1e9), 0, 32), 100 * (1 - 1 / 1.1), delta=1e-9)
        self.assertAlmostEqual(span_left_pct(self.curve(0.95e9, 1.2e9), 0, 32), 100 * (1 / 0.95 - 1), delta=1e-9)

    def test_outside_the_band_is_negative(self):
        self.assertLess(span_left_pct(self.curve(1.01e9, 1.2e9), 0, 32), 0)
        self.assertLess(span_left_pct(self.curve(0.8e9, 0.99e9), 0, 32), 0)


class ParameterTest(unittest.TestCase):
    def test_garbled_set_fails(self):
        with Written('{"corner": "typical", "reference_hz": ') as path:
            with self.assertRaisesRegex(ParameterError, "not JSON"):
                analog.parameter_set(path)
        data = raw("retuned_typical")
        data["pump"]["current_a"] = "fast"
        with Written(json.dumps(data)) as path:
            with self.assertRaisesRegex(ParameterError, "not a number"):
                analog.parameter_set(path)

    def test_set_without_startup_fails(self):
        with Written(json.dumps(raw("typical"))) as path:
            with self.assertRaisesRegex(ParameterError, "no startup section"):
                analog.parameter_set(path)
        with self.assertRaisesRegex(ParameterError, "no startup.ring_s"):
            Analog(changed("typical", lambda d: None))

    def test_unknown_band(self):
        side = Analog(changed("retuned_typical", lambda d: (d["ring"]["bands"].pop("7"), d["startup"].update(ring_s=1e-7))))
        with self.assertRaises(ValueError):
            side.step(Outputs(bias_en=1, band=7))


if __name__ == "__main__":
    unittest.main()
