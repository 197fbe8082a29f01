import copy
import math
import sys
import unittest

import numpy as np

from model import jitter

REFERENCE = 312.5e6
RING = 1.2e9
FREQUENCY = list(np.geomspace(1e3, 1e10, 36))


def flat(level):
    return [level] * len(FREQUENCY)


def silent_params(kicks=24, points=16):
    """A parameter set whose every source is silent."""
    return {
        "reference_hz": REFERENCE,
        "pump": {"current_a": 25e-6, "fast_current_a": 1e-4, "reset_s": 2e-10},
        "noise": {
            "isf": {"frequency_hz": RING, "charge_c": 3e-15,
                    "phase": [index / kicks for index in range(kicks)], "delay_s_per_c": [0.0] * kicks},
            "ring": {"stages": 4, "phase": [index / points for index in range(points)],
                     "frequency_hz": FREQUENCY, "current_a2_hz": [flat(0.0) for _ in range(points)]},
            "bias": {"frequency_hz": FREQUENCY, "current_a2_hz": flat(0.0), "df_dib_hz_per_a": 1e13},
            "pump": {"frequency_hz": FREQUENCY, "idle_a2_hz": flat(0.0), "reset_a2_hz": flat(0.0),
                     "up_a2_hz": flat(0.0)},
            "filter": {"frequency_hz": FREQUENCY, "current_a2_hz": flat(0.0)},
            "edge": {"jitter_s": 0.0, "gates": 7},
        },
    }


def unity(frequency):
    return np.ones_like(frequency, dtype=complex)


def first_order(corner):
    return lambda frequency: 1 / (1 + 1j * frequency / corner)


def variance(params, transfer, source):
    result = jitter.estimate(params, 36, transfer)
    return (result["jitter_by_source_ps"][source] * 1e-12) ** 2


class WhiteReference(unittest.TestCase):
    def test_closed_form(self):
        params = silent_params()
        params["noise"]["edge"] = {"jitter_s": 0.5e-12, "gates": 4}
        result = jitter.estimate(params, 36, unity)
        expected = 2 * 4 * (0.5e-12) ** 2 / REFERENCE * (1e8 - 1e5)
        self.assertAlmostEqual(result["jitter_ps"], math.sqrt(expected) * 1e12, delta=1e-6)
        self.assertAlmostEqual(result["share"]["reference"], 1.0)

    def test_phase_noise_level(self):
        params = silent_params()
        params["noise"]["edge"] = {"jitter_s": 1e-12, "gates": 1}
        result = jitter.estimate(params, 32, unity)
        density = 2e-24 / REFERENCE
        expected = 10 * math.log10(0.5 * (2 * math.pi * 1.25e9) ** 2 * density)
        self.assertAlmostEqual(result["phase_noise_dbc_hz"]["reference"][0], expected, places=6)


class RingThroughHighPass(unittest.TestCase):
    def test_inverse_square_closed_form(self):
        params = silent_params()
        sensitivity = 2e2
        level = 1e-22
        noise = params["noise"]
        noise["isf"]["delay_s_per_c"] = [sensitivity] * len(noise["isf"]["phase"])
        noise["ring"]["current_a2_hz"] = [flat(level) for _ in noise["ring"]["phase"]]
        corner = 4e6
        scale = 4 * sensitivity ** 2 * level / (2 * math.pi) ** 2
        expected = scale / corner * (math.atan(1e8 / corner) - math.atan(1e5 / corner))
        self.assertAlmostEqual(variance(params, first_order(corner), "ring") / expected, 1.0, places=5)

    def test_flicker_is_carried_by_the_mean_sensitivity(self):
        params = silent_params()
        noise = params["noise"]
        noise["isf"]["delay_s_per_c"] = [1e2] * len(noise["isf"]["phase"])
        knee = 1e-15
        noise["ring"]["current_a2_hz"] = [[knee / f for f in FREQUENCY] for _ in noise["ring"]["phase"]]
        offsets = np.geomspace(1e5, 1e8, jitter.GRID_POINTS)
        density = 4 * 1e4 * (knee / offsets - knee / RING) / (2 * np.pi * offsets) ** 2
        expected = jitter.integrate(offsets, density)
        self.assertAlmostEqual(variance(params, lambda f: np.zeros_like(f, dtype=complex), "ring") / expected,
                               1.0, places=3)

    def test_flicker_cancels_under_an_odd_sensitivity(self):
        params = silent_params()
        noise = params["noise"]
        noise["isf"]["delay_s_per_c"] = [1e2 * math.sin(2 * math.pi * p) for p in noise["isf"]["phase"]]
        noise["ring"]["current_a2_hz"] = [[1e-15 / f for f in FREQUENCY] for _ in noise["ring"]["phase"]]
        zero = lambda f: np.zeros_like(f, dtype=complex)
        flicker = variance(params, zero, "ring")
        noise["ring"]["current_a2_hz"] = [flat(1e-15 / RING) for _ in noise["ring"]["phase"]]
        self.assertLess(abs(flicker / variance(params, zero, "ring") - 1), 1e-3)

    def test_weight_follows_the_phase(self):
        params = silent_params()
        noise = params["noise"]
        params["noise"]["edge"] = {"jitter_s": 1e-13, "gates": 1}
        noise["isf"]["delay_s_per_c"] = [1e2 if p < 0.5 else 0.0 for p in noise["isf"]["phase"]]
        early = [flat(1e-22) if p < 0.45 else flat(0.0) for p in noise["ring"]["phase"]]
        late = [flat(0.0) if p < 0.55 else flat(1e-22) for p in noise["ring"]["phase"]]
        zero = first_order(1e3)
        noise["ring"]["current_a2_hz"] = early
        loud = variance(params, zero, "ring")
        noise["ring"]["current_a2_hz"] = late
        self.assertGreater(loud, 0)
        self.assertLess(variance(params, zero, "ring"), 1e-6 * loud)


class Scaling(unittest.TestCase):
    def test_pump_current_doubled(self):
        params = silent_params()
        params["noise"]["pump"]["idle_a2_hz"] = flat(1e-24)
        params["noise"]["pump"]["reset_a2_hz"] = flat(4e-23)
        single = jitter.estimate(params, 36, first_order(5e6))["jitter_ps"]
        for key in ("idle_a2_hz", "reset_a2_hz"):
            params["noise"]["pump"][key] = [2 * value for value in params["noise"]["pump"][key]]
        double = jitter.estimate(params, 36, first_order(5e6))["jitter_ps"]
        self.assertAlmostEqual(double / single, math.sqrt(2), places=9)

    def test_pump_duty(self):
        params = silent_params()
        params["noise"]["pump"]["reset_a2_hz"] = flat(1e-22)
        duty = 2e-10 * REFERENCE
        expected = duty * 1e-22 / (2 * 25e-6 * REFERENCE) ** 2 * (1e8 - 1e5)
        self.assertAlmostEqual(variance(params, unity, "pump") / expected, 1.0, places=9)
        params["noise"]["pump"]["reset_a2_hz"] = flat(0.0)
        params["noise"]["pump"]["idle_a2_hz"] = flat(1e-22)
        self.assertAlmostEqual(variance(params, unity, "pump") / expected, (1 - duty) / duty, places=9)

    def test_pump_gain_halves_the_reference_noise(self):
        params = silent_params()
        params["noise"]["filter"]["current_a2_hz"] = flat(1e-23)
        weak = variance(params, unity, "filter")
        params["pump"]["current_a"] *= 2
        self.assertAlmostEqual(weak / variance(params, unity, "filter"), 4.0, places=9)

    def test_bias_through_the_high_pass(self):
        params = silent_params()
        params["noise"]["bias"]["current_a2_hz"] = flat(1e-24)
        corner = 4e6
        scale = (1e13 / RING) ** 2 * 1e-24 / (2 * math.pi) ** 2
        expected = scale / corner * (math.atan(1e8 / corner) - math.atan(1e5 / corner))
        self.assertAlmostEqual(variance(params, first_order(corner), "bias") / expected, 1.0, places=5)

    def test_shares_sum_to_one(self):
        params = silent_params()
        params["noise"]["edge"] = {"jitter_s": 1e-13, "gates": 7}
        params["noise"]["filter"]["current_a2_hz"] = flat(3e-24)
        result = jitter.estimate(params, 40, first_order(5e6))
        self.assertAlmostEqual(sum(result["share"].values()), 1.0)
        self.assertGreater(result["share"]["filter"], result["share"]["reference"])


class Garbled(unittest.TestCase):
    def fails(self, change):
        params = silent_params()
        params["noise"]["edge"] = {"jitter_s": 1e-13, "gates": 7}
        change(params)
        with self.assertRaises(jitter.NoiseError):
            jitter.estimate(params, 36, unity)

    def test_missing_section(self):
        self.fails(lambda p: p.pop("noise"))
        self.fails(lambda p: p.__setitem__("noise", {}))

    def test_missing_part(self):
        for name in ("isf", "ring", "bias", "pump", "filter", "edge"):
            self.fails(lambda p, name=name: p["noise"].pop(name))

    def test_missing_key(self):
        self.fails(lambda p: p["noise"]["pump"].pop("reset_a2_hz"))
        self.fails(lambda p: p["noise"]["isf"].pop("delay_s_per_c"))

    def test_not_a_number(self):
        self.fails(lambda p: p["noise"]["filter"]["current_a2_hz"].__setitem__(3, float("nan")))
        self.fails(lambda p: p["noise"]["filter"]["current_a2_hz"].__setitem__(3, "x"))
        self.fails(lambda p: p["noise"]["bias"].__setitem__("df_dib_hz_per_a", float("inf")))

    def test_negative_density(self):
        self.fails(lambda p: p["noise"]["pump"]["idle_a2_hz"].__setitem__(0, -1e-24))

    def test_short_or_ragged(self):
        self.fails(lambda p: p["noise"]["pump"]["idle_a2_hz"].pop())
        self.fails(lambda p: p["noise"]["ring"]["current_a2_hz"].pop())
        self.fails(lambda p: p["noise"]["ring"]["current_a2_hz"][2].pop())

    def test_few_kicks(self):
        params = silent_params(kicks=12)
        with self.assertRaises(jitter.NoiseError):
            jitter.estimate(params, 36, unity)

    def test_unsorted_phase(self):
        def swap(p):
            phase = p["noise"]["isf"]["phase"]
            phase[3], phase[4] = phase[4], phase[3]
        self.fails(swap)

    def test_narrow_spectrum(self):
        def narrow(p):
            p["noise"]["filter"]["frequency_hz"] = FREQUENCY[15:]
            p["noise"]["filter"]["current_a2_hz"] = flat(0.0)[15:]
        self.fails(narrow)

    def test_bad_word_and_transfer(self):
        params = silent_params()
        params["noise"]["edge"] = {"jitter_s": 1e-13, "gates": 7}
        with self.assertRaises(jitter.NoiseError):
            jitter.estimate(params, 41, unity)
        with self.assertRaises(jitter.NoiseError):
            jitter.estimate(params, 36, lambda f: np.full_like(f, np.nan, dtype=complex))

    def test_silent_set(self):
        with self.assertRaises(jitter.NoiseError):
            jitter.estimate(silent_params(), 36, unity)

    def test_input_is_not_changed(self):
        params = silent_params()
        params["noise"]["edge"] = {"jitter_s": 1e-13, "gates": 7}
        before = copy.deepcopy(params)
        jitter.estimate(params, 36, unity)
        self.assertEqual(params, before)


if __name__ == "__main__":
    unittest.main()


class LoopResponse(unittest.TestCase):
    """The response taken from model.loop, with a stand-in module."""

    def setUp(self):
        import types
        self.modules = sys.modules
        self.saved = sys.modules.get("model.loop")
        stand_in = types.ModuleType("model.loop")
        self.chosen = []
        self.reverse = False

        class Response:
            def __init__(self, kvco, ratio):
                self.kvco, self.ratio = kvco, ratio

            def open_loop(self, frequency):
                return self.kvco / self.ratio / (2j * np.pi * np.asarray(frequency, float))

        def cases(params):
            found = [{"word": 36, "band": 3, "drift": 0.0, "control_v": 0.3, "kvco_hz_per_v": 1e6, "ratio": 4.5},
                    {"word": 36, "band": 4, "drift": 0.04, "control_v": 0.01, "kvco_hz_per_v": 9e6, "ratio": 4.5},
                    {"word": 36, "band": 4, "drift": 0.0, "control_v": -0.1, "kvco_hz_per_v": 4.5e6, "ratio": 4.5},
                    {"word": 37, "band": 4, "drift": 0.0, "control_v": 0.0, "kvco_hz_per_v": 7e6, "ratio": 4.625}]
            return found[::-1] if self.reverse else found

        def loop_at(params, kvco, ratio, fast=False):
            self.chosen.append((kvco, ratio, fast))
            return Response(kvco, ratio)

        stand_in.cases = cases
        stand_in.loop_at = loop_at
        sys.modules["model.loop"] = stand_in
        import model
        self.attribute = getattr(model, "loop", None)
        model.loop = stand_in

    def tearDown(self):
        import model
        if self.saved is None:
            self.modules.pop("model.loop", None)
        else:
            self.modules["model.loop"] = self.saved
        if self.attribute is None:
            del model.loop
        else:
            model.loop = self.attribute

    def test_centre_band_without_drift(self):
        transfer = jitter.loop_transfer(silent_params(), 36)
        self.assertEqual(self.chosen, [(4.5e6, 4.5, False)])
        corner = 4.5e6 / 4.5 / (2 * math.pi)
        response = transfer(np.array([corner / 10, corner, corner * 10]))
        self.assertAlmostEqual(abs(response[1]), 1 / math.sqrt(2), places=9)
        self.assertAlmostEqual(np.angle(response[1]), -math.pi / 4, places=9)
        self.assertGreater(abs(response[0]), 0.99)
        self.assertLess(abs(response[2]), 0.11)

    def test_choice_in_either_order(self):
        self.reverse = True
        jitter.loop_transfer(silent_params(), 36)
        self.assertEqual(self.chosen, [(4.5e6, 4.5, False)])

    def test_estimate_uses_it(self):
        params = silent_params()
        params["noise"]["edge"] = {"jitter_s": 1e-12, "gates": 1}
        result = jitter.estimate(params, 36)
        corner = 1e6 / (2 * math.pi)
        expected = 2e-24 / REFERENCE * corner * (math.atan(1e8 / corner) - math.atan(1e5 / corner))
        self.assertAlmostEqual(result["jitter_ps"], math.sqrt(expected) * 1e12, places=6)

    def test_word_out_of_reach(self):
        with self.assertRaises(jitter.NoiseError):
            jitter.loop_transfer(silent_params(), 40)
