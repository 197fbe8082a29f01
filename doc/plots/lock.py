#!/usr/bin/env python3
import argparse
import sys
import warnings

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

NAMES = ("ref", "fb", "ring", "tc", "vdiff")
FREF = 312.5e6
LIMIT_PPM = 100


def fail(message):
    sys.exit(f"lock: {message}")


def read_wrdata(path):
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore")
            data = np.loadtxt(path, ndmin=2)
    except OSError as error:
        fail(f"cannot read {path}: {error.strerror or error}")
    except ValueError as error:
        fail(f"{path} is not a table of numbers: {error}")

    if data.size == 0:
        fail(f"{path} is empty")

    # wrdata writes a time column before every value column
    if data.shape[1] != 2 * len(NAMES):
        fail(f"{path} has {data.shape[1]} columns, not {2 * len(NAMES)} (time and {', '.join(NAMES)})")
    if data.shape[0] < 2 or not np.all(np.isfinite(data)):
        fail(f"{path} is too short or holds values that are not finite")
    time = data[:, 0]
    if np.any(data[:, 0::2] != time[:, None]):
        fail(f"{path}: the time columns disagree")
    if np.any(np.diff(time) < 0):
        fail(f"{path}: time runs backwards")
    return time, {name: data[:, 2 * index + 1] for index, name in enumerate(NAMES)}


def rising_edges(time, values, level=0.5):
    below = values[:-1] < level
    above = values[1:] >= level
    index = np.nonzero(below & above)[0]
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def main():
    parser = argparse.ArgumentParser(description="Lock transient of the behavioural loop from its wrdata file.")
    parser.add_argument("data", help="wrdata file of benches/behavioural.tcl (time and ref, fb, ring, tc, vdiff)")
    parser.add_argument("-w", "--word", type=int, default=39)
    parser.add_argument("-o", "--output", default="doc/lock_transient.png")
    options = parser.parse_args()

    time, waves = read_wrdata(options.data)
    edges = rising_edges(time, waves["fb"])
    if len(edges) < 10:
        fail(f"{options.data} holds {len(edges)} feedback edges, too few for a transient")

    # each feedback period is (N + k/8) ring periods, so it should equal the reference period
    periods = np.diff(edges)
    error_ppm = (1.0 / (periods * FREF) - 1.0) * 1e6
    centre_us = 0.5 * (edges[1:] + edges[:-1]) * 1e6

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.6), sharex=True)

    top.plot(centre_us, error_ppm, marker=".", markersize=2, linewidth=0.8)
    top.axhline(LIMIT_PPM, color="red", linestyle="--", linewidth=0.8)
    top.axhline(-LIMIT_PPM, color="red", linestyle="--", linewidth=0.8)
    top.set_yscale("symlog", linthresh=10)
    top.set_ylabel("fb error per cycle (ppm)", fontsize=8)
    top.grid(True, linewidth=0.3)

    bottom.plot(time * 1e6, waves["vdiff"] * 1e3, linewidth=0.6)
    bottom.set_ylabel("vctl_p - vctl_n (mV)", fontsize=8)
    bottom.set_xlabel("time (us)", fontsize=8)
    bottom.grid(True, linewidth=0.3)

    for axis in (top, bottom):
        axis.tick_params(labelsize=7)
    figure.suptitle(f"Lock at W = {options.word}, behavioural model (not transistors), behavioural bench, typical\n"
                    f"dashed: ±{LIMIT_PPM} ppm", fontsize=9)
    figure.tight_layout()
    figure.savefig(options.output, dpi=100)


if __name__ == "__main__":
    main()
