import math
import unittest

import numpy as np

from model import loop, timedomain
from model.tests.common import changed, load


def closed_form_error(params, times):
    filter, pump = params["filter"], params["pump"]
    gain = 2 * pump["current_a"] * 400e6 / 4.5
    natural = math.sqrt(gain / filter["c1_f"])
    damping = gain * filter["r_ohm"] / (2 * natural)
    damped = natural * math.sqrt(1 - damping ** 2)
    return np.exp(-damping * natural * times) * (
        np.cos(damped * times) - damping / math.sqrt(1 - damping ** 2) * np.sin(damped * times))


def settling_cycles(errors, tolerance):
    outside = np.nonzero(np.abs(errors) > tolerance)[0]
    return int(outside[-1]) + 1


# -3 dB point and peak of 1 - (1 - 1/z) E(z) for a phase step's errors E
def response_bandwidth(errors, period, frequencies):
    z = np.exp(2j * np.pi * frequencies * period)
    total = np.power.outer(1 / z, np.arange(len(errors))) @ errors
    response = np.abs(1 - (1 - 1 / z) * total)
    return frequencies[np.nonzero(response >= 1 / math.sqrt(2))[0][-1]], 20 * np.log10(response.max())


class SwappedPump(timedomain.EventLoop):
    def pump_current(self):
        return -super().pump_current()


class StepTest(unittest.TestCase):
    def test_second_order_settling_matches_the_closed_form(self):
        params = load("second_order")
        offset = 5e-12
        errors = timedomain.step(params, 36, 0, offset, 400) / offset
        times = np.arange(len(errors)) / params["reference_hz"]
        expected = closed_form_error(params, times)
        self.assertLess(np.max(np.abs(errors - expected)), 0.02)
        for tolerance in (0.1, 0.05, 0.02):
            self.assertAlmostEqual(settling_cycles(errors, tolerance), settling_cycles(expected, tolerance), delta=2)
        self.assertGreater(settling_cycles(expected, 0.02), 100)

    def test_small_step_bandwidth_matches_the_s_domain(self):
        params = load("typical")
        control = timedomain.lock_control(params, 4, 36)
        case = loop.loop_at(params, float(loop.tuning(params, 4).slope(control)), 4.5)
        errors = timedomain.step(params, 36, 4, 1e-12, 2000) / 1e-12
        self.assertLess(abs(errors[-1]), 1e-4)
        frequencies = case.bandwidth() * np.linspace(0.9, 1.1, 401)
        bandwidth, _ = response_bandwidth(errors, 1 / params["reference_hz"], frequencies)
        self.assertAlmostEqual(bandwidth / case.bandwidth(), 1, delta=0.02)
        frequencies = np.geomspace(case.bandwidth() / 20, case.bandwidth(), 400)
        _, peaking = response_bandwidth(errors, 1 / params["reference_hz"], frequencies)
        self.assertAlmostEqual(peaking, case.peaking_db(), delta=0.1)

    def test_lock_stays(self):
        offsets = timedomain.step(load("typical"), 39, 5, 0.0, 20)
        self.assertLess(np.max(np.abs(offsets)), 1e-16)

    def test_first_offset_is_the_one_asked_for(self):
        for offset in (78.1e-12, -81.8e-12):
            self.assertAlmostEqual(timedomain.step(load("typical"), 39, 5, offset, 1)[0], offset, delta=1e-18)

    def test_late_feedback_raises_the_control_and_closes_the_gap(self):
        params = load("typical")
        start = timedomain.lock_control(params, 5, 39)
        for offset in (80e-12, -80e-12):
            loop_ = timedomain.placed(params, 5, 39, start, offset)
            result = loop_.run(3)
            offsets = result.offsets()
            self.assertLess(abs(offsets[1]), abs(offsets[0]) - 2e-12)
            self.assertGreater(offsets[1] * offset, 0)
            self.assertGreater((result.control[1] - start) * offset, 0)

    def test_swapped_pump_runs_away(self):
        params = load("typical")
        start = timedomain.lock_control(params, 5, 39)
        offsets = SwappedPump(params, 5, 39, start, 20e-12).run(20).offsets()
        self.assertGreater(abs(offsets[10]), 2 * 20e-12)

    def test_factor_of_two_moves_the_step(self):
        params = load("typical")
        base = timedomain.step(params, 39, 5, 80e-12, 10)[10]
        double_current = changed("typical", lambda d: d["pump"].update(current_a=2 * d["pump"]["current_a"]))
        double_resistance = changed("typical", lambda d: d["filter"].update(r_ohm=2 * d["filter"]["r_ohm"]))
        self.assertLess(timedomain.step(double_current, 39, 5, 80e-12, 10)[10], base - 10e-12)
        self.assertLess(timedomain.step(double_resistance, 39, 5, 80e-12, 10)[10], base - 10e-12)

    def test_given_control_sets_the_ring(self):
        params = load("typical")
        start = timedomain.lock_control(params, 5, 39)
        faster = timedomain.step(params, 39, 5, 0.0, 3, control=start + 0.01)
        # 10 mV at 568 MHz/V is 5.7 MHz, 11.9 ps over 4.875 ring periods
        self.assertAlmostEqual(faster[1], -11.9e-12, delta=0.3e-12)


class SlipTest(unittest.TestCase):
    def test_large_frequency_error_slips_and_locks(self):
        params = load("typical")
        self.assertLess(float(loop.tuning(params, 4)(-0.4)), 0.85 * loop.word_frequency(params, 39))
        result = timedomain.placed(params, 4, 39, -0.4, 0.0).run(1000)
        self.assertGreater(result.slips, 4)
        errors = result.cycle_frequencies()[-200:] / loop.word_frequency(params, 39) - 1
        self.assertLess(np.max(np.abs(errors)), 100e-6)
        self.assertLess(np.max(np.abs(result.offsets()[-50:])), 1e-12)


class HoldTest(unittest.TestCase):
    def test_hold_ties_the_control_and_stops_the_pump(self):
        params = load("typical")
        tref = 1 / params["reference_hz"]
        event = timedomain.EventLoop(params, 4, 36, 0.2, 0.0)
        result = event.run(40, {2: {"hold": True}})
        self.assertEqual(result.control[2:], [0.0] * 39)
        self.assertEqual(result.slips, 0)
        decay = math.exp(-38 * tref / (6300 * 31.15e-12))
        self.assertAlmostEqual(event.v1, 0.2 * decay, delta=0.2 * decay * 0.01)
        periods = np.diff(result.feedback[-10:])
        ring = float(loop.tuning(params, 4)(0.0))
        self.assertAlmostEqual(np.mean(periods) * ring, 4.5, delta=1e-6)


class AcquireTest(unittest.TestCase):
    def test_release_restarts_the_divider(self):
        params = load("typical")
        tref = 1 / params["reference_hz"]
        event = timedomain.EventLoop(params, 4, 35, 0.0)
        result = event.run(6, {0: {"hold": True}, 4: {"hold": False}})
        first = [edge for edge in result.feedback if edge > 4 * tref][0]
        ring = float(loop.tuning(params, 4)(0.0))
        self.assertAlmostEqual(first, 4 * tref + 35 / 8 / ring + params["feedback"]["delay_s"], delta=1e-12)
        self.assertEqual(result.slips, 0)

    def test_acquisition_locks(self):
        params = load("typical")
        self.assertEqual(timedomain.nearest_band(params, 35), 4)
        self.assertEqual(timedomain.nearest_band(params, 40), 5)
        run = timedomain.acquire(params, 4, 35, 192)
        self.assertGreater(run["cycles"], 50)
        self.assertLess(run["time_s"], 1e-6)


class RelockTest(unittest.TestCase):
    def test_fast_mode_is_shorter(self):
        params = load("typical")
        normal = timedomain.relock(params, 4, 33, 40, 0)
        fast = timedomain.relock(params, 4, 33, 40, 192)
        self.assertLess(fast["time_s"], 0.6 * normal["time_s"])
        self.assertLess(fast["cycles"], 192)
        self.assertGreater(normal["slips"], 0)

    def test_fast_cycles_is_the_least_that_settles(self):
        params = load("typical")
        fast_cycles, runs = timedomain.relock_figures(params)
        self.assertEqual(fast_cycles, 192)
        self.assertEqual([change for change, _ in runs], [(4, 33, 40), (4, 40, 33)])
        with self.assertRaises(timedomain.Unsettled):
            timedomain.relock(params, 4, 40, 33, 128)

    def test_widest_change(self):
        self.assertEqual(timedomain.widest_change(load("typical")), [(4, 33, 40)])
        self.assertEqual(timedomain.widest_change(load("second_order")), [(0, 32, 40)])


class OffsetsTest(unittest.TestCase):
    def test_nearest_feedback_edge(self):
        offsets = timedomain.edge_offsets([0.0, 10.0, 20.0], [1.0, 12.0, 17.0, 29.0])
        self.assertEqual(list(offsets), [1.0, 2.0, -3.0])
        self.assertEqual(list(timedomain.edge_offsets([10.0], [8.0, 12.0])), [2.0])
        self.assertEqual(list(timedomain.edge_offsets([10.0], [7.0, 12.0])), [2.0])
        self.assertEqual(list(timedomain.edge_offsets([10.0], [8.0, 13.0])), [-2.0])

    def test_missing_edges(self):
        with self.assertRaises(ValueError):
            timedomain.edge_offsets([], [1.0])
        with self.assertRaises(ValueError):
            timedomain.edge_offsets([1.0], [])


if __name__ == "__main__":
    unittest.main()
