import contextlib
import importlib.util
import io
import json
import os
import shutil
import tempfile
import unittest

from model.params import ParameterError
from model.tests.common import case_path

GENERATOR = os.path.join(os.path.dirname(__file__), "..", "..", "benches", "logic", "parameter_sets.py")
spec = importlib.util.spec_from_file_location("parameter_sets", GENERATOR)
parameter_sets = importlib.util.module_from_spec(spec)
spec.loader.exec_module(parameter_sets)


class ParameterSetsTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()
        self.output = tempfile.mkdtemp()

    def tearDown(self):
        shutil.rmtree(self.folder)
        shutil.rmtree(self.output)

    def run_folder(self, name, log, params="retuned_slow"):
        folder = os.path.join(self.folder, name)
        os.makedirs(folder)
        shutil.copy(case_path(params), os.path.join(folder, "params.json"))
        with open(os.path.join(folder, "command.log"), "w") as file:
            file.write(log)
        return folder

    def test_ring_start_in_seconds(self):
        folder = self.run_folder("slow", "startup_ring_us = 0.3624\nstartup_us = 0.783\n")
        self.assertEqual(parameter_sets.main(["--commit", "abc1234", "-o", self.output, folder]), 0)
        with open(os.path.join(self.output, "slow.json")) as file:
            written = json.load(file)
        self.assertAlmostEqual(written["startup"]["ring_s"], 0.3624e-6, delta=1e-12)
        self.assertIn("abc1234", written["sources"]["generated"])

    def test_missing_or_repeated_figure_fails(self):
        for log in ("startup_us = 0.783\n", "startup_ring_us = 0.3\nstartup_ring_us = 0.4\n",
                    "startup_ring_us = fast\n"):
            folder = self.run_folder(f"case{len(os.listdir(self.folder))}", log)
            with self.assertRaises(ParameterError):
                parameter_sets.generated(folder, "abc1234")

    def test_ring_start_beyond_settling_fails(self):
        folder = self.run_folder("late", "startup_ring_us = 5.0\n")
        with self.assertRaises(ParameterError):
            parameter_sets.generated(folder, "abc1234")

    def test_same_corner_twice_fails(self):
        first = self.run_folder("one", "startup_ring_us = 0.3\n")
        second = self.run_folder("two", "startup_ring_us = 0.3\n")
        with contextlib.redirect_stderr(io.StringIO()) as errors:
            self.assertEqual(parameter_sets.main(["--commit", "abc1234", "-o", self.output, first, second]), 1)
        self.assertIn("repeat", errors.getvalue())

    def test_missing_folder_fails(self):
        with contextlib.redirect_stderr(io.StringIO()) as errors:
            self.assertEqual(parameter_sets.main(["--commit", "abc1234", "-o", self.output,
                                                  os.path.join(self.folder, "none")]), 1)
        self.assertIn("No such file", errors.getvalue())
