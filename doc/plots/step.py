#!/usr/bin/env python3
import argparse
import math
import re
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

# the model package sits at the project root, not beside this script
sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from model import params as parameters  # noqa: E402
from model import timedomain  # noqa: E402

RECORD = re.compile(r"^transistor_offset_cycle(\d+)_ps = (\S+)$")
BENCH = re.compile(r"^(\w+) cycle (\d+): offset (\S+) ps\b")
PRESET = re.compile(r"^preset_band_w(\d+) = (\d+)$")
COMPARED = re.compile(r"^(\w+) model cycle (\d+): transistors (\S+) ps, model (\S+) ps$")


def fail(message):
    sys.exit(f"step: {message}")


def read_offsets(path):
    try:
        with open(path) as file:
            lines = file.read().splitlines()
    except OSError as error:
        fail(f"cannot read {path}: {error.strerror}")

    runs = {}
    bands = {}
    compared = {}
    for number, line in enumerate(lines, 1):
        line = line.strip()
        match = COMPARED.match(line)
        if match:
            run, index, measured, modelled = match.groups()
            try:
                pair = (float(measured) * 1e-12, float(modelled) * 1e-12)
            except ValueError:
                fail(f"{path} line {number}: '{measured}' or '{modelled}' is not an offset")
            compared.setdefault(run, {})[int(index)] = pair
            continue
        match = RECORD.match(line)
        if match:
            run, (index, text) = "transistor", match.groups()
        else:
            match = BENCH.match(line)
            if match:
                run, index, text = match.groups()
            else:
                match = PRESET.match(line)
                if match:
                    bands[int(match.group(1))] = int(match.group(2))
                continue
        try:
            value = float(text)
        except ValueError:
            fail(f"{path} line {number}: '{text}' is not an offset")
        if not math.isfinite(value):
            fail(f"{path} line {number}: '{text}' is not an offset")
        cycles = runs.setdefault(run, {})
        if int(index) in cycles:
            fail(f"{path} line {number}: cycle {index} of {run} again")
        cycles[int(index)] = value * 1e-12

    # the loop bench's own comparison, where there is one, replaces its
    # ten judged cycles and carries the model's response as the bench ran it
    for run, cycles in compared.items():
        runs[run] = cycles
    for run, cycles in runs.items():
        if sorted(cycles) != list(range(len(cycles))):
            fail(f"{path}: the cycles of {run} are not 0 to {len(cycles) - 1}")
    return {run: np.array([cycles[i] for i in range(len(cycles))]) for run, cycles in runs.items()}, bands


def main():
    parser = argparse.ArgumentParser(description="The model's response to a transistor run's first phase offset.")
    parser.add_argument("params", help="parameter set of the model")
    parser.add_argument("log", help="command.log of the loop bench or a loop-long record; the bench's "
                        "model cycle lines give the model's response as the bench ran it")
    parser.add_argument("--run", help="run name in the log (needed when it holds several)")
    parser.add_argument("--word", type=int, help="word of the run (default: from the run name)")
    parser.add_argument("--band", type=int, help="band of the run (default: the log's preset band)")
    parser.add_argument("--control-v", type=float, help="starting control (default: the model's lock point)")
    parser.add_argument("--rerun", action="store_true",
                        help="run the model again from its lock point rather than take the bench's model column")
    parser.add_argument("-o", "--output", default="step.png")
    options = parser.parse_args()

    try:
        params = parameters.load(options.params)
    except parameters.ParameterError as error:
        fail(str(error))
    runs, bands = read_offsets(options.log)
    if not runs:
        fail(f"{options.log} has no per-cycle offsets")
    if options.run is None and len(runs) > 1:
        fail(f"{options.log} holds the runs {', '.join(sorted(runs))}: choose one with --run")
    run = options.run or next(iter(runs))
    if run not in runs:
        fail(f"{options.log} has no run {run}")
    measured = runs[run]
    modelled = None
    if measured.ndim == 2:
        measured, modelled = measured[:, 0], measured[:, 1]
        if options.rerun:
            modelled = None

    word = options.word
    if word is None:
        match = re.search(r"_w(\d+)", run)
        if not match:
            fail(f"the word of {run} is not in its name: give --word")
        word = int(match.group(1))
    band = options.band if options.band is not None else bands.get(word)
    if band is None:
        fail(f"{options.log} has no preset band for word {word}: give --band")
    if str(band) not in params["ring"]["bands"]:
        fail(f"band {band} is not in {options.params}")

    if modelled is None:
        modelled = timedomain.step(params, word, band, measured[0], len(measured) - 1, options.control_v)
    cycles = np.arange(len(measured))
    figure, axis = plt.subplots(figsize=(5.0, 3.2))
    axis.plot(cycles, measured * 1e12, "o", markersize=3, label=f"{run}, schematic")
    axis.plot(cycles, modelled * 1e12, linewidth=1.2, label=f"model, {params['corner']}")
    axis.axhline(0, color="grey", linewidth=0.6)
    axis.set_xlabel("reference cycle", fontsize=8)
    axis.set_ylabel("feedback minus reference edge (ps)", fontsize=8)
    axis.tick_params(labelsize=7)
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=7)
    axis.set_title(f"Phase step at W = {word}, band {band}", fontsize=9)
    figure.tight_layout()
    figure.savefig(options.output, dpi=100)


if __name__ == "__main__":
    main()
