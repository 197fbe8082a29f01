import contextlib
import json
import io
import re
import sys
import types
import unittest
from unittest import mock

from model import timedomain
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


# A stand-in for one of the model's modules, or None for a missing one. The
# package attribute is swapped too, since once the real module has been
# imported "from model import name" finds it there first.
@contextlib.contextmanager
def stand_in(name, module):
    import model
    had = hasattr(model, name)
    saved = getattr(model, name, None)
    with mock.patch.dict(sys.modules, {f"model.{name}": module}):
        if module is None:
            if had:
                delattr(model, name)
        else:
            setattr(model, name, module)
        try:
            yield
        finally:
            if had:
                setattr(model, name, saved)
            elif hasattr(model, name):
                delattr(model, name)


def patched_figures(path, relock_runs, acquired, jitter=None):
    with (stand_in("jitter", jitter) if jitter else contextlib.nullcontext()), \
            mock.patch("model.timedomain.relock_figures", return_value=(48, relock_runs)), \
            mock.patch("model.timedomain.acquire_figures", return_value=acquired):
        return run("figures", path)


def timed(microseconds):
    return dict(RUN, time_s=microseconds * 1e-6)


class WorstTest(unittest.TestCase):
    def test_longest_relock_and_acquisition(self):
        relocks = [(SHORT, timed(0.3)), ((4, 40, 33), timed(0.5))]
        acquired = {32: (3, timed(0.2)), 40: (5, timed(0.45))}
        for order in (1, -1):
            status, out, err = patched_figures(case_path("typical"), relocks[::order],
                                               dict(list(acquired.items())[::order]))
            self.assertEqual(status, 0, err)
            found = figures_of(out)
            self.assertAlmostEqual(found["relock_us"], 0.5, delta=1e-9)
            self.assertAlmostEqual(found["acquire_us"], 0.45, delta=1e-9)
            self.assertEqual(found["fast_cycles"], 48)

    def test_worst_jitter_word_and_its_shares(self):
        data = raw("typical")
        data["noise"] = {"sample": 1}
        data["startup"] = {"time_s": 3.0e-7}
        for worst in (33, 38):
            def estimate(params, word, worst=worst):
                if word == worst:
                    return {"jitter_ps": 4.25, "share": {"ring": 0.75, "pump": 0.25}}
                return {"jitter_ps": 2.0 + word / 100, "share": {"ring": 1.0}}
            with Written(json.dumps(data)) as path:
                status, out, err = patched_figures(path, [(SHORT, RUN)], {32: (3, RUN)},
                                                   types.SimpleNamespace(estimate=estimate))
            self.assertEqual(status, 0, err)
            found = figures_of(out)
            self.assertEqual(found["jitter_ps"], 4.25)
            self.assertEqual(found["jitter_share_ring_pct"], 75)
            self.assertEqual(found["jitter_share_pump_pct"], 25)
            self.assertAlmostEqual(found["startup_us"], 0.3, delta=1e-9)


class FailureTest(unittest.TestCase):
    def test_unsettled_relock_fails(self):
        with mock.patch("model.timedomain.relock_figures", side_effect=timedomain.Unsettled("no lock")):
            status, out, err = run("figures", case_path("typical"))
        self.assertEqual(status, 1)
        self.assertNotIn("relock_us", figures_of(out))
        self.assertIn("no lock", err)

    def test_noise_without_its_module_fails(self):
        data = raw("typical")
        data["noise"] = {"sample": 1}
        with Written(json.dumps(data)) as path, stand_in("jitter", None), \
                mock.patch("model.timedomain.relock_figures", return_value=(48, [(SHORT, RUN)])), \
                mock.patch("model.timedomain.acquire_figures", return_value={32: (3, RUN)}):
            status, out, err = run("figures", path)
        self.assertEqual(status, 1)
        self.assertNotIn("jitter_ps", figures_of(out))
        self.assertIn("no jitter estimate", err)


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
            with stand_in("spur", fake):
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
