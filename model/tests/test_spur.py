import contextlib
import io
import json
import math
import os
import tempfile
import unittest

import numpy as np

from model import spur

FREF = 312.5e6
PARAMS = {"reference_hz": FREF}


def flat(gain):
    return lambda params, word, frequency: np.full(np.shape(frequency), gain, dtype=complex)


def steep(params, word, frequency):
    # falls as 1/f^2 above 1 MHz, like a loop far above its bandwidth
    return (1e6 / np.asarray(frequency)) ** 2 + 0j


def pump_loop(params, word, frequency):
    # third-order charge-pump loop: each side R + 1/sC1 with C2 across, the
    # pump moving both sides, Kvco per differential volt
    s = 2j * math.pi * np.asarray(frequency)
    r, c1, c2 = 6e3, 31e-12, 1.2e-12
    z = 1 / (s * c2 + 1 / (r + 1 / (s * c1)))
    gain = 2 * 25e-6 * z * 500e6 / (s * word / 8)
    return gain / (1 + gain)


def level(amplitude, gain, word):
    return 20 * math.log10(2 * math.pi * word / 8 * FREF * amplitude * gain)


class FirstTone(unittest.TestCase):
    def test_step_pattern(self):
        # four pointer values late by a: the first harmonic of the 8-cycle
        # pattern is a / (8 sin(pi/8)), at f_ref / 8
        a = 2e-12
        offsets = [a] * 4 + [0.0] * 4
        spurs = spur.word_spurs(PARAMS, offsets, 33, flat(0.05))
        frequency, value = spurs[0]
        self.assertAlmostEqual(frequency, FREF / 8, delta=1.0)
        self.assertAlmostEqual(value, level(a / (8 * math.sin(math.pi / 8)), 0.05, 33), places=9)
        self.assertAlmostEqual(spur.spur_dbc(PARAMS, offsets, 33, flat(0.05)), value, places=9)

    def test_pointer_order(self):
        # k = 3 visits 0 3 6 1 4 7 2 5, so the same offsets give another tone
        a = 2e-12
        offsets = [a] * 4 + [0.0] * 4
        sequence = [offsets[(3 * n) % 8] for n in range(8)]
        mean = sum(sequence) / 8
        first = abs(sum((value - mean) * complex(math.cos(2 * math.pi * n / 8), -math.sin(2 * math.pi * n / 8))
                        for n, value in enumerate(sequence))) / 8
        frequency, value = spur.word_spurs(PARAMS, offsets, 35, flat(0.05))[0]
        self.assertAlmostEqual(value, level(first, 0.05, 35), places=9)
        self.assertGreater(abs(value - spur.word_spurs(PARAMS, offsets, 33, flat(0.05))[0][1]), 1.0)

    def test_factor_of_two(self):
        offsets = np.array([0.3, -1.1, 0.4, 0.9, -0.2, 0.0, 0.5, -0.6]) * 1e-12
        once = spur.spur_dbc(PARAMS, offsets, 33, pump_loop)
        twice = spur.spur_dbc(PARAMS, 2 * offsets, 33, pump_loop)
        self.assertAlmostEqual(twice - once, 20 * math.log10(2), places=9)

    def test_mean_gives_no_tone(self):
        offsets = np.array([0.3, -1.1, 0.4, 0.9, -0.2, 0.0, 0.5, -0.6]) * 1e-12
        self.assertAlmostEqual(spur.spur_dbc(PARAMS, offsets + 40e-12, 37, pump_loop),
                               spur.spur_dbc(PARAMS, offsets, 37, pump_loop), places=6)

    def test_loop_response(self):
        # 1 ps on one pointer value: c_1 = 1 ps / 8 at 39 MHz through the loop
        offsets = [1e-12] + [0.0] * 7
        gain = abs(pump_loop(PARAMS, 33, np.array([FREF / 8]))[0])
        self.assertLess(gain, 0.2)
        self.assertAlmostEqual(spur.spur_dbc(PARAMS, offsets, 33, pump_loop), level(1e-12 / 8, gain, 33), places=9)


class NoTone(unittest.TestCase):
    def test_equal_offsets(self):
        for word in range(33, 40):
            self.assertEqual(spur.spur_dbc(PARAMS, [41e-12] * 8, word, flat(1.0)), spur.FLOOR_DBC)

    def test_integer_words(self):
        offsets = [1e-12, 0, 0, 0, 0, 0, 0, 0]
        for word in (32, 40):
            self.assertEqual(spur.word_spurs(PARAMS, offsets, word, flat(1.0)), [])
            self.assertEqual(spur.spur_dbc(PARAMS, offsets, word, flat(1.0)), spur.FLOOR_DBC)


class WorstWord(unittest.TestCase):
    # one late pointer value: |c_m| is a/8 for k = 1, a/4 for k = 2 and a/2
    # for k = 4, at f_ref/8, f_ref/4 and f_ref/2
    offsets = [1e-12] + [0.0] * 7

    def test_flat_loop(self):
        worst, levels = spur.every_word(PARAMS, self.offsets, flat(0.1))
        self.assertEqual(worst, 36)
        self.assertAlmostEqual(levels[36], level(0.5e-12, 0.1, 36), places=9)
        self.assertAlmostEqual(levels[34] - levels[38], 20 * math.log10(34 / 38), places=9)

    def test_steep_loop(self):
        worst, levels = spur.every_word(PARAMS, self.offsets, steep)
        self.assertEqual(worst, 39)
        self.assertAlmostEqual(levels[39], level(1e-12 / 8, (8e6 / FREF) ** 2, 39), places=9)
        self.assertLess(levels[33], levels[39])
        self.assertLess(levels[36], levels[33])

    def test_integer_words_never_worst(self):
        worst, levels = spur.every_word(PARAMS, [0.0] * 8, flat(1.0))
        self.assertIn(worst, range(33, 40))
        self.assertEqual(levels[32], spur.FLOOR_DBC)


class Garbled(unittest.TestCase):
    def test_offsets(self):
        for offsets in ([1e-12] * 7, [1e-12] * 9, [1e-12] * 7 + [float("nan")], [1e-12] * 7 + ["x"],
                        [1e-12] * 7 + [2e-9], None):
            with self.subTest(offsets=offsets), self.assertRaises(spur.SpurError):
                spur.spur_dbc(PARAMS, offsets, 33, flat(0.1))

    def test_word(self):
        for word in (31, 41, 36.5, "36", True):
            with self.subTest(word=word), self.assertRaises(spur.SpurError):
                spur.spur_dbc(PARAMS, [0.0] * 8, word, flat(0.1))

    def test_params(self):
        for params in ({}, {"reference_hz": -1.0}, {"reference_hz": "fast"}, {"reference_hz": float("inf")}):
            with self.subTest(params=params), self.assertRaises(spur.SpurError):
                spur.spur_dbc(params, [1e-12] + [0.0] * 7, 33, flat(0.1))

    def test_transfer(self):
        with self.assertRaises(spur.SpurError):
            spur.spur_dbc(PARAMS, [1e-12] + [0.0] * 7, 33, flat(float("nan")))

    def test_command_line(self):
        with tempfile.TemporaryDirectory() as folder:
            garbled = os.path.join(folder, "garbled.json")
            with open(garbled, "w") as file:
                file.write("{reference_hz: ")
            good = os.path.join(folder, "good.json")
            with open(good, "w") as file:
                json.dump(PARAMS, file)
            for argv in ([garbled, "--offsets-s"] + ["0"] * 8,
                         [os.path.join(folder, "missing.json"), "--offsets-s"] + ["0"] * 8,
                         [good, "--offsets-s"] + ["1e-12"] * 7,
                         [good, "--offsets-s"] + ["1e-12"] * 7 + ["ps"]):
                with self.subTest(argv=argv[0]), contextlib.redirect_stderr(io.StringIO()) as error:
                    self.assertEqual(spur.main(argv), 1)
                    self.assertIn("spur:", error.getvalue())


class LoopResponse(unittest.TestCase):
    # the word's lock point through model.loop: a straight tuning line of
    # 500 MHz/V gives the pump_loop above at every word
    params = {"reference_hz": FREF, "control_limit_v": 0.4,
              "ring": {"bands": {"4": {"control_v": [-0.1, 0.1], "frequency_hz": [1.35e9, 1.45e9]},
                                 "5": {"control_v": [-0.1, 0.1], "frequency_hz": [1.50e9, 1.60e9]}}},
              "pump": {"current_a": 25e-6}, "filter": {"r_ohm": 6e3, "c1_f": 31e-12, "c2_f": 1.2e-12},
              "feedback": {"delay_s": 0.0}}

    def test_known_loop(self):
        frequency = np.array([FREF / 8, FREF / 4])
        for word in (33, 36, 39):
            with self.subTest(word=word):
                expected = pump_loop(self.params, word, frequency)
                got = spur.loop_transfer(self.params, word, frequency)
                self.assertTrue(np.allclose(got, expected, rtol=1e-6, atol=0))

    def test_delay(self):
        delayed = json.loads(json.dumps(self.params))
        delayed["feedback"]["delay_s"] = 100e-12
        frequency = np.array([FREF / 8])
        plain = spur.loop_transfer(self.params, 33, frequency)[0]
        late = spur.loop_transfer(delayed, 33, frequency)[0]
        self.assertAlmostEqual(abs(late / plain), 1.0, delta=0.01)
        self.assertLess(np.angle(late / plain), -0.01)

    def test_no_band(self):
        far = json.loads(json.dumps(self.params))
        far["ring"]["bands"] = {"0": {"control_v": [-0.1, 0.1], "frequency_hz": [0.9e9, 0.95e9]}}
        with self.assertRaises(spur.SpurError):
            spur.loop_transfer(far, 36, np.array([FREF / 8]))


if __name__ == "__main__":
    unittest.main()
