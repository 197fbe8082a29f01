#!/usr/bin/env python3
import argparse
import re
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

BANDS = range(8)
CONTROL = {"low": -0.4, "mid": 0.0, "high": 0.4}
LIMITS_GHZ = (1.25, 1.5625)
POINT = re.compile(r"^ring_b([0-7])_(low|mid|high)\s+(\S+)\s+GHz\s*$")


def fail(message):
    sys.exit(f"tuning: {message}")


def read_log(path):
    try:
        with open(path) as file:
            lines = file.read().splitlines()
    except OSError as error:
        fail(f"cannot read {path}: {error.strerror}")

    points = {}
    for line in lines:
        match = POINT.match(line.strip())
        if not match:
            continue
        band, tag, value = int(match.group(1)), match.group(2), match.group(3)
        try:
            frequency = float(value)
        except ValueError:
            fail(f"{path}: '{value}' is not a frequency in '{line.strip()}'")
        if not np.isfinite(frequency) or frequency <= 0:
            fail(f"{path}: {frequency} GHz is not a frequency in '{line.strip()}'")
        points[band, tag] = frequency

    missing = [f"ring_b{band}_{tag}" for band in BANDS for tag in CONTROL if (band, tag) not in points]
    if missing:
        fail(f"{path} lacks {len(missing)} of 24 points: {' '.join(missing)}")

    control = np.array(list(CONTROL.values()))
    return {band: (control, np.array([points[band, tag] for tag in CONTROL])) for band in BANDS}


def parse_runs(arguments):
    runs = []
    for argument in arguments:
        corner, separator, path = argument.partition("=")
        if not separator or not corner or not path:
            fail(f"'{argument}' is not CORNER=LOG")
        runs.append((corner, path))
    return runs


def main():
    parser = argparse.ArgumentParser(description="Tuning curves of the ring bands from ring bench logs.")
    parser.add_argument("runs", nargs="+", metavar="CORNER=LOG", help="corner name and command.log of benches/ring.tcl")
    parser.add_argument("-o", "--output", default="doc/tuning.png")
    options = parser.parse_args()

    runs = parse_runs(options.runs)
    curves = [(corner, read_log(path)) for corner, path in runs]

    figure, axes = plt.subplots(1, len(curves), figsize=(3.0 * len(curves) + 1.4, 3.6), sharey=True, squeeze=False)
    colours = plt.get_cmap("viridis")(np.linspace(0.0, 0.9, len(BANDS)))

    for axis, (corner, bands) in zip(axes[0], curves):
        for band in BANDS:
            control, frequency = bands[band]
            axis.plot(control, frequency, marker="o", markersize=3, linewidth=1.2, color=colours[band], label=f"band {band}")
        for limit in LIMITS_GHZ:
            axis.axhline(limit, color="red", linestyle="--", linewidth=0.9)
        axis.set_title(f"{corner} corner", fontsize=9)
        axis.set_xlabel("vctl_p - vctl_n (V)", fontsize=8)
        axis.set_xticks(list(CONTROL.values()))
        axis.tick_params(labelsize=7)
        axis.grid(True, linewidth=0.3)

    axes[0][0].set_ylabel("ring frequency (GHz)", fontsize=8)
    handles, labels = axes[0][0].get_legend_handles_labels()
    figure.legend(handles, labels, fontsize=7, loc="center right")
    figure.suptitle("Ring tuning, ring bench, schematic (dashed: 1.25 and 1.5625 GHz)", fontsize=9)
    figure.tight_layout(rect=(0, 0, 1 - 0.8 / figure.get_figwidth(), 1))
    figure.savefig(options.output, dpi=100)


if __name__ == "__main__":
    main()
