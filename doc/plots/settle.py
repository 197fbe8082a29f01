#!/usr/bin/env python3
import argparse
import re
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

LIMIT_PPM = 100
FIGURE = re.compile(r"^(\w+) = (\S+)$")
CYCLE = re.compile(r"^transistor_(offset|vctl)_cycle(\d+)_(ps|mv)$")
WINDOW = re.compile(r"^transistor_window(\d+)_ppm$")


def fail(message):
    sys.exit(f"settle: {message}")


def read_record(path):
    try:
        with open(path) as file:
            lines = file.read().splitlines()
    except OSError as error:
        fail(f"cannot read {path}: {error.strerror}")

    commit = None
    status = None
    cycles = {"offset": {}, "vctl": {}}
    windows = {}
    figures = {}
    for number, line in enumerate(lines, 1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        if line.startswith("commit "):
            commit = line.split()[1]
            continue
        if line.startswith("exit "):
            status = line.split()[1]
            continue
        match = FIGURE.match(line)
        if not match:
            fail(f"{path} line {number} is not 'name = number': {line}")
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            fail(f"{path} line {number}: '{text}' is not a number")
        if not np.isfinite(value):
            fail(f"{path} line {number}: {text} is not finite")
        cycle = CYCLE.match(name)
        window = WINDOW.match(name)
        if cycle:
            cycles[cycle.group(1)][int(cycle.group(2))] = value
        elif window:
            windows[int(window.group(1))] = value
        else:
            figures[name] = value

    if commit is None:
        fail(f"{path} names no commit")
    for kind, values in cycles.items():
        if len(values) < 16 or sorted(values) != list(range(len(values))):
            fail(f"{path} holds {len(values)} {kind} cycles, not a whole run from cycle 0")
    if len(cycles["offset"]) != len(cycles["vctl"]):
        fail(f"{path} holds {len(cycles['offset'])} offsets against {len(cycles['vctl'])} controls")
    if not windows or sorted(windows) != list(range(len(windows))):
        fail(f"{path} holds no whole set of windows")
    offsets = np.array([cycles["offset"][index] for index in sorted(cycles["offset"])])
    control = np.array([cycles["vctl"][index] for index in sorted(cycles["vctl"])])
    errors = np.array([windows[index] for index in sorted(windows)])
    return commit, status, offsets, control, errors, figures


def main():
    parser = argparse.ArgumentParser(description="Lock transient of the settling run on transistors from its record.")
    parser.add_argument("record", help="record written by make loop-long")
    parser.add_argument("-o", "--output", default="doc/lock_transistor.png")
    options = parser.parse_args()

    commit, status, offsets, control, errors, figures = read_record(options.record)
    cycle = np.arange(len(offsets))

    # windows of 16 cycles, counted back from the last reference edge
    window_end = len(offsets) - 1 - 16 * (len(errors) - 1 - np.arange(len(errors)))

    figure, (top, middle, bottom) = plt.subplots(3, 1, figsize=(6.4, 6.0), sharex=True)
    top.plot(cycle, offsets, marker=".", markersize=2, linewidth=0.7)
    top.axhline(0, color="black", linewidth=0.5)
    top.set_ylabel("fb - ref (ps)", fontsize=8)

    middle.plot(cycle, control, linewidth=0.8)
    middle.set_ylabel("vctl_p - vctl_n (mV)", fontsize=8)

    bottom.step(window_end, errors, where="pre", marker="o", markersize=3, linewidth=0.8)
    bottom.axhline(LIMIT_PPM, color="red", linestyle="--", linewidth=0.8)
    bottom.axhline(-LIMIT_PPM, color="red", linestyle="--", linewidth=0.8)
    bottom.set_yscale("symlog", linthresh=10)
    bottom.set_ylabel("tap0 error, 16 cycles (ppm)", fontsize=8)
    bottom.set_xlabel("reference cycle after the release of run", fontsize=8)

    for axis in (top, middle, bottom):
        axis.grid(True, linewidth=0.3)
        axis.tick_params(labelsize=7)
    lock = figures.get("transistor_lock_ppm")
    summary = f"transistor_lock_ppm {lock:.2f}" if lock is not None else "no transistor_lock_ppm"
    exited = "" if status in (None, "0") else f", bench exit {status}"
    figure.suptitle(f"Settling run on transistors, W = 39, typical, schematic, commit {commit[:7]}{exited}\n"
                    f"{summary}; dashed: ±{LIMIT_PPM} ppm", fontsize=9)
    figure.tight_layout()
    figure.savefig(options.output, dpi=100)


if __name__ == "__main__":
    main()
