import json
import unittest

from model.params import ParameterError, load
from model.tests.common import Written, case_path, raw


def broken(change, name="typical"):
    data = raw(name)
    change(data)
    return json.dumps(data)


class LoadTest(unittest.TestCase):
    def refused(self, text, message):
        with Written(text) as path:
            with self.assertRaisesRegex(ParameterError, message):
                load(path)

    def test_typical_loads(self):
        params = load(case_path("typical"))
        self.assertEqual(params["filter"]["c1_f"], 31.15e-12)
        self.assertEqual(len(params["ring"]["bands"]), 8)

    def test_corner_sets_load(self):
        for name in ("slow_like", "fast_like", "second_order"):
            self.assertIn(load(case_path(name))["corner"], ("slow", "fast", "typical"))

    def test_missing_file(self):
        with self.assertRaises(ParameterError):
            load(case_path("nokit"))

    def test_not_json(self):
        self.refused('{"corner": "typical",', "not JSON")
        self.refused('[1, 2]', "not an object")
        with Written("") as path:
            with open(path, "wb") as file:
                file.write(b"\xff\xfe\x00garbled")
            with self.assertRaisesRegex(ParameterError, "not text"):
                load(path)

    def test_missing_key(self):
        self.refused(broken(lambda d: d["filter"].pop("c1_f")), r"filter lacks \['c1_f'\]")
        self.refused(broken(lambda d: d.pop("pump")), r"missing keys \['pump'\]")
        self.refused(broken(lambda d: d["ring"]["bands"]["4"].pop("frequency_hz")), "lacks")

    def test_unknown_key(self):
        self.refused(broken(lambda d: d.update(pumps={})), "unknown keys")
        self.refused(broken(lambda d: d["filter"].update(r_ohms=1.0)), "unknown keys")

    def test_string_value(self):
        self.refused(broken(lambda d: d["pump"].update(current_a="25.75e-6")), "pump.current_a .* not a number")
        self.refused(broken(lambda d: d["pump"].update(current_a=True)), "not a number")

    def test_nan(self):
        text = broken(lambda d: d["filter"].update(r_ohm=float("nan")))
        self.assertIn("NaN", text)
        self.refused(text, "NaN is not a number")
        self.refused(broken(lambda d: d["ring"]["bands"]["2"]["frequency_hz"].__setitem__(1, float("inf"))),
                     "Infinity is not a number")

    def test_negative_capacitor(self):
        self.refused(broken(lambda d: d["filter"].update(c2_f=-1.2e-12)), "filter.c2_f .* must not be negative")
        self.refused(broken(lambda d: d["filter"].update(c1_f=0.0)), "filter.c1_f .* must be positive")

    def test_non_monotonic_tuning(self):
        def bend(data):
            data["ring"]["bands"]["4"]["frequency_hz"][3] = data["ring"]["bands"]["4"]["frequency_hz"][1]
        self.refused(broken(bend), "bands.4 tuning curve is not monotonic")

    def test_falling_tuning_curve(self):
        def reverse(data):
            data["ring"]["bands"]["0"]["frequency_hz"].reverse()
        self.refused(broken(reverse), "not monotonic")

    def test_short_curve(self):
        def cut(data):
            for key in ("control_v", "frequency_hz"):
                del data["ring"]["bands"]["1"][key][1]
        self.refused(broken(cut), "4 points, at least 5")

    def test_curve_short_of_the_control_limit(self):
        self.refused(broken(lambda d: d.update(control_limit_v=0.5)), "does not cover")

    def test_ring_start(self):
        with Written(broken(lambda d: d["startup"].update(ring_s=2.7e-7), "retuned_slow")) as path:
            startup = load(path)["startup"]
        self.assertEqual(startup, {"time_s": 1.193110696e-06, "ring_s": 2.7e-7})
        self.assertNotIn("ring_s", load(case_path("retuned_slow"))["startup"])

    def test_ring_start_refused(self):
        self.refused(broken(lambda d: d["startup"].update(ring_s=0.0), "retuned_slow"), "ring_s .* must be positive")
        self.refused(broken(lambda d: d["startup"].update(ring_s="2.7e-7"), "retuned_slow"), "ring_s .* not a number")
        self.refused(broken(lambda d: d["startup"].update(ring_s=1.2e-6), "retuned_slow"), "ring_s .* beyond startup.time_s")
        self.refused(broken(lambda d: d["startup"].update(ring_us=2.7e-7), "retuned_slow"), "unknown keys")
        self.refused(broken(lambda d: d["startup"].pop("time_s"), "retuned_slow"), r"startup lacks \['time_s'\]")

    def test_noise_passes_through(self):
        with Written(broken(lambda d: d.update(noise={"anything": [1, "two"]}))) as path:
            self.assertEqual(load(path)["noise"], {"anything": [1, "two"]})


if __name__ == "__main__":
    unittest.main()
