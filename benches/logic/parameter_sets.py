# python benches/logic/parameter_sets.py --commit HASH -o tests/cases/logic FOLDER...
# with FOLDER the model bench's run folder at one corner (params.json, command.log)
import argparse
import json
import os
import re
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", ".."))

from model.params import ParameterError, load, validate  # noqa: E402

FIGURE = re.compile(r"^startup_ring_us = (\S+)$", re.MULTILINE)


def ring_start(log_path):
    try:
        with open(log_path) as file:
            text = file.read()
    except OSError as error:
        raise ParameterError(f"{log_path}: {error.strerror}") from None
    found = FIGURE.findall(text)
    if len(found) != 1:
        raise ParameterError(f"{log_path}: {len(found)} lines of startup_ring_us, one needed")
    try:
        value = float(found[0])
    except ValueError:
        raise ParameterError(f"{log_path}: startup_ring_us = {found[0]} is not a number") from None
    return value * 1e-6


def generated(folder, commit):
    params = load(os.path.join(folder, "params.json"))
    if "startup" not in params:
        raise ParameterError(f"{folder}: params.json has no startup section")
    params["startup"]["ring_s"] = ring_start(os.path.join(folder, "command.log"))
    params.setdefault("sources", {})["generated"] = (
        f"written by benches/logic/parameter_sets.py from the model bench at {params['corner']} "
        f"on commit {commit} (signoff sim, schematic); startup.ring_s is that run's startup_ring_us")
    return validate(params)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--commit", required=True)
    parser.add_argument("-o", "--output", required=True)
    parser.add_argument("folders", nargs="+")
    arguments = parser.parse_args(argv)
    try:
        sets = [generated(folder, arguments.commit) for folder in arguments.folders]
    except ParameterError as error:
        print(f"parameter_sets: {error}", file=sys.stderr)
        return 1
    corners = [params["corner"] for params in sets]
    if len(set(corners)) != len(corners):
        print(f"parameter_sets: corners {corners} repeat", file=sys.stderr)
        return 1
    os.makedirs(arguments.output, exist_ok=True)
    for params in sets:
        with open(os.path.join(arguments.output, f"{params['corner']}.json"), "w") as file:
            json.dump(params, file, indent=2)
            file.write("\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
