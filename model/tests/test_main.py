import contextlib
import json
import io
import re
import sys
import types
import unittest
from unittest import mock

from model.__main__ import main
from model.tests.common import Written, case_path, raw

SHORT = (4, 33, 40)
RUN = {"time_s": 1e-7, "cycles": 32, "slips": 0, "control_peak_v": 0.3}
FIGURE = re.compile(r"^([a-z0-9_]+) = (\S+)$")


def run(*argv):
    out, err = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
        status = main(list(argv))
    return status, out.getvalue(), err.getvalue()


def figures_of(text):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            raise AssertionError(f"not a figure line: {line!r}")
        found[match.group(1)] = float(match.group(2))
    return found


class FiguresTest(unittest.TestCase):
    def test_typical(self):
        status, out, err = run("figures", case_path("typical"))
        self.assertEqual(status, 0, err)
        found = figures_of(out)
        for name in ("bandwidth_mhz", "bandwidth_min_mhz", "bandwidth_max_mhz", "peaking_db", "relock_us",
                     "fast_cycles", "slope_spread", "current_code_needed", "icp_r_v", "icp_r_centred_v",
                     "zero_ratio", "pole_ratio", "fit_filter_r_ohm"):
            self.assertIn(name, found)
        self.assertEqual(found["bandwidth_mhz"], found["bandwidth_max_mhz"])
        self.assertEqual(found["fast_cycles"], 192)
        self.assertAlmostEqual(found["icp_r_v"], 0.162225, delta=1e-6)
        self.assertNotIn("jitter_ps", found)
        self.assertNotIn("startup_us", found)
        self.assertIn("no noise section", err)

    def test_missing_file(self):
        status, out, err = run("figures", case_path("nokit"))
        self.assertEqual((status, out), (1, ""))
        self.assertIn("nokit", err)


class NoiseTest(unittest.TestCase):
    def test_worst_word_and_its_shares(self):
        def estimate(params, word):
            jitter = {35: 3.5, 38: 4.25}.get(word, 2.0)
            return {"jitter_ps": jitter, "share": {"ring": 0.75, "pump": 0.25} if word == 38 else {"ring": 1.0}}
        fake = types.SimpleNamespace(estimate=estimate)
        data = raw("typical")
        data["noise"] = {"sample": 1}
        data["startup"] = {"time_s": 3.0e-7}
        with Written(json.dumps(data)) as path, \
                mock.patch.dict(sys.modules, {"model.jitter": fake}), \
                mock.patch("model.timedomain.relock_figures", return_value=(16, [(SHORT, RUN)])):
            status, out, err = run("figures", path)
        self.assertEqual(status, 0, err)
        found = figures_of(out)
        self.assertEqual(found["jitter_ps"], 4.25)
        self.assertEqual(found["jitter_share_ring_pct"], 75)
        self.assertEqual(found["jitter_share_pump_pct"], 25)
        self.assertAlmostEqual(found["startup_us"], 0.3, delta=1e-9)


class StepTest(unittest.TestCase):
    def test_lines(self):
        status, out, err = run("step", case_path("typical"), "--word", "39", "--band", "5",
                               "--offset-s", "8e-11", "--cycles", "5")
        self.assertEqual(status, 0, err)
        lines = out.splitlines()
        self.assertEqual(len(lines), 6)
        self.assertEqual(lines[0], "cycle 0 offset_s 8.000000e-11")
        values = [float(line.split()[3]) for line in lines]
        self.assertTrue(all(b < a for a, b in zip(values, values[1:])))

    def test_band_out_of_reach(self):
        status, out, err = run("step", case_path("typical"), "--word", "32", "--band", "7",
                               "--offset-s", "8e-11", "--cycles", "5")
        self.assertEqual((status, out), (1, ""))
        self.assertIn("beyond the control limit", err)

    def test_unknown_band(self):
        data = raw("typical")
        del data["ring"]["bands"]["7"]
        with Written(json.dumps(data)) as path:
            status, out, err = run("step", path, "--word", "39", "--band", "7", "--offset-s", "8e-11", "--cycles", "5")
        self.assertEqual(status, 1)
        self.assertIn("band 7", err)


class SpurTest(unittest.TestCase):
    def test_worst_word(self):
        offsets = [str(1e-12 * index) for index in range(8)]
        for worst in (33, 39):
            fake = types.SimpleNamespace(spur_dbc=lambda params, values, word, worst=worst:
                                         -40.0 if word == worst else -60.0 - word / 10)
            with mock.patch.dict(sys.modules, {"model.spur": fake}):
                status, out, err = run("spur", case_path("typical"), "--offsets-s", *offsets)
            found = figures_of(out)
            self.assertEqual(found["spur_dbc"], -40.0)
            self.assertEqual(found[f"spur_w{worst}_dbc"], -40.0)
            self.assertEqual(len(found), 10)

    def test_seven_offsets_fail(self):
        with self.assertRaises(SystemExit):
            run("spur", case_path("typical"), "--offsets-s", *["0"] * 7)


if __name__ == "__main__":
    unittest.main()
