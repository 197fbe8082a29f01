import copy
import json
import os
import tempfile

from model import params

CASES = os.path.join(os.path.dirname(__file__), "..", "..", "tests", "cases", "model")


def case_path(name):
    return os.path.join(CASES, f"{name}.json")


def load(name):
    return params.load(case_path(name))


def raw(name):
    with open(case_path(name)) as file:
        return json.load(file)


def changed(name, change):
    data = copy.deepcopy(load(name))
    change(data)
    return data


class Written:
    def __init__(self, text):
        self.text = text

    def __enter__(self):
        handle, self.path = tempfile.mkstemp(suffix=".json")
        with os.fdopen(handle, "w") as file:
            file.write(self.text)
        return self.path

    def __exit__(self, *exception):
        os.unlink(self.path)
