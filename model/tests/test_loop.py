import math
import unittest
from dataclasses import replace

from model import loop
from model.tests.common import load


def second_order(current, resistance, c1, kvco, ratio):
    gain = 2 * current * kvco / ratio
    natural = math.sqrt(gain / c1)
    damping = gain * resistance / (2 * natural)
    a = 1 + 2 * damping ** 2
    bandwidth = natural * math.sqrt(a + math.sqrt(a * a + 1)) / (2 * math.pi)
    x = (math.sqrt(1 + 8 * damping ** 2) - 1) / (4 * damping ** 2)
    peak = (1 + 4 * damping ** 2 * x) / ((1 - x) ** 2 + 4 * damping ** 2 * x)
    return bandwidth, 10 * math.log10(peak), damping


class SecondOrderTest(unittest.TestCase):
    def setUp(self):
        self.params = load("second_order")
        self.loop = loop.loop_at(self.params, 400e6, 4.5)

    def test_bandwidth_and_peaking_match_the_closed_form(self):
        filter = self.params["filter"]
        for ratio in (4.0, 4.5, 5.0):
            for resistance in (2000.0, 3700.0, 8000.0):
                case = replace(self.loop, ratio=ratio, resistance=resistance)
                bandwidth, peaking, _ = second_order(case.current, resistance, filter["c1_f"], 400e6, ratio)
                self.assertAlmostEqual(case.bandwidth() / bandwidth, 1, delta=0.02)
                self.assertAlmostEqual(case.peaking_db() / peaking, 1, delta=0.02)

    def test_damping_of_the_case(self):
        filter = self.params["filter"]
        _, _, damping = second_order(25.75e-6, filter["r_ohm"], filter["c1_f"], 400e6, 4.5)
        self.assertAlmostEqual(damping, 0.7, delta=0.01)

    def test_factor_of_two_moves_the_bandwidth(self):
        base = self.loop.bandwidth()
        self.assertGreater(replace(self.loop, current=2 * self.loop.current).bandwidth() / base, 1.3)
        self.assertGreater(replace(self.loop, resistance=2 * self.loop.resistance).bandwidth() / base, 1.3)
        self.assertLess(replace(self.loop, current=self.loop.current / 2).bandwidth() / base, 0.8)

    def test_swapped_sign_has_no_margin(self):
        self.assertGreater(self.loop.phase_margin(), 60)
        self.assertLess(replace(self.loop, kvco=-self.loop.kvco).phase_margin(), 0)


class TypicalTest(unittest.TestCase):
    def setUp(self):
        self.params = load("typical")

    def test_crossover_follows_the_plan(self):
        # 2 Icp R Kvco = 2 pi f_c N, less C2's share of the charge
        case = loop.loop_at(self.params, 450e6, 4.5)
        filter = self.params["filter"]
        share = filter["c1_f"] / (filter["c1_f"] + filter["c2_f"])
        expected = 2 * 25.75e-6 * 6300 * 450e6 * share / (2 * math.pi * 4.5)
        self.assertAlmostEqual(case.crossover() / expected, 1, delta=0.05)
        self.assertAlmostEqual(case.bandwidth() / case.crossover(), 1.47, delta=0.05)

    def test_zero_and_pole(self):
        case = loop.loop_at(self.params, 450e6, 4.5)
        self.assertAlmostEqual(case.zero_hz(), 1 / (2 * math.pi * 6300 * 31.15e-12), delta=1)
        self.assertAlmostEqual(case.pole_hz(), 32.356 / (2 * math.pi * 6300 * 31.15e-12 * 1.206), delta=1e3)

    def test_fast_mode_doubles_the_crossover(self):
        normal = loop.loop_at(self.params, 450e6, 4.5)
        fast = replace(normal, current=4 * normal.current, resistance=normal.resistance / 2)
        self.assertAlmostEqual(fast.crossover() / normal.crossover(), 2, delta=0.02)

    def test_usable_bands(self):
        self.assertEqual(loop.usable_bands(self.params, 32), [2, 3])
        self.assertEqual(loop.usable_bands(self.params, 40), [4, 5, 6])

    def test_centred_icp_r(self):
        value = loop.centred_icp_r(self.params, 80e6)
        case = loop.loop_at(self.params, 80e6, 1.0)
        case = replace(case, current=value / case.resistance)
        self.assertAlmostEqual(case.crossover(), math.sqrt(3.1e6 * 5.1e6), delta=1)
        self.assertLess(loop.centred_icp_r(self.params, 160e6), 0.6 * value)

    def test_figures(self):
        found = loop.figures(self.params)
        self.assertEqual(found["icp_r_v"], 25.75e-6 * 6300)
        gains = [row["kvco_hz_per_v"] / row["ratio"] for row in found["rows"]]
        self.assertEqual(found["slope_spread"], max(gains) / min(gains))
        self.assertEqual(found["kvco_n_min_hz_per_v"], min(gains))
        self.assertEqual(found["current_code_needed"], int(found["slope_spread"] > 1.6))
        bandwidths = [row["bandwidth_hz"] for row in found["rows"]]
        self.assertIn(found["bandwidth_hz"], (min(bandwidths), max(bandwidths)))


class CasesTest(unittest.TestCase):
    def test_control_points(self):
        rows = loop.cases(load("second_order"))
        self.assertEqual(len(rows), 27)
        by_key = {(row["word"], row["drift"]): row for row in rows}
        self.assertAlmostEqual(by_key[36, 0.0]["control_v"], 0.0, delta=1e-9)
        self.assertAlmostEqual(by_key[36, 0.04]["control_v"], (1.40625e9 / 1.04 - 1.40625e9) / 400e6, delta=1e-9)
        self.assertAlmostEqual(by_key[36, 0.04]["kvco_hz_per_v"], 1.04 * 400e6, delta=1)
        self.assertAlmostEqual(by_key[32, 0.0]["control_v"], -0.390625, delta=1e-9)
        self.assertEqual(by_key[32, 0.04]["control_v"], -0.4)
        self.assertEqual(by_key[40, -0.04]["control_v"], 0.4)


class WorstTest(unittest.TestCase):
    def test_nearest_a_limit(self):
        self.assertEqual(loop.worst([3.2, 7.0, 5.0], 2.5, 7.5), 7.0)
        self.assertEqual(loop.worst([5.0, 7.0, 3.2], 2.5, 7.5), 7.0)
        self.assertEqual(loop.worst([3.0, 7.2], 2.5, 7.5), 7.2)
        self.assertEqual(loop.worst([7.2, 3.0], 2.5, 7.5), 7.2)

    def test_furthest_outside(self):
        self.assertEqual(loop.worst([2.0, 7.0], 2.5, 7.5), 2.0)
        self.assertEqual(loop.worst([7.0, 2.0], 2.5, 7.5), 2.0)
        self.assertEqual(loop.worst([8.0, 2.4], 2.5, 7.5), 8.0)
        self.assertEqual(loop.worst([2.4, 8.0], 2.5, 7.5), 8.0)


class TuningTest(unittest.TestCase):
    def test_curve(self):
        params = load("typical")
        curve = loop.tuning(params, 4)
        points = params["ring"]["bands"]["4"]
        for control, frequency in zip(points["control_v"], points["frequency_hz"]):
            self.assertAlmostEqual(curve.at(control), frequency, delta=1e-3)
            self.assertAlmostEqual(float(curve(control)), frequency, delta=1e-3)
            self.assertAlmostEqual(curve.control_for(frequency), control, delta=1e-9)
        # steeper at the centre than at the ends, as measured
        self.assertGreater(float(curve.slope(0.0)), 1.3 * float(curve.slope(0.4)))
        beyond = curve.at(0.4) + 0.1 * float(curve.slope(0.4))
        self.assertAlmostEqual(curve.at(0.5), beyond, delta=1e-3)

    def test_beyond_the_curve(self):
        curve = loop.tuning(load("second_order"), 0)
        with self.assertRaisesRegex(ValueError, "beyond the tuning curve"):
            curve.control_for(3e9)

    def test_straight_line(self):
        curve = loop.tuning(load("second_order"), 0)
        self.assertAlmostEqual(float(curve.slope(0.13)), 400e6, delta=1e-3)
        self.assertAlmostEqual(curve.at(0.13), 1.40625e9 + 0.13 * 400e6, delta=1e-3)


if __name__ == "__main__":
    unittest.main()
