#!/usr/bin/env python3
import argparse
import json
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from model import jitter  # noqa: E402


def fail(message):
    sys.exit(f"phase_noise: {message}")


def main():
    parser = argparse.ArgumentParser(description="Estimated output phase noise by source.")
    parser.add_argument("params", help="parameter set with a noise section")
    parser.add_argument("output", help="PNG to write")
    parser.add_argument("--word", type=int, help="word to draw (default: the one with the most jitter)")
    arguments = parser.parse_args()

    try:
        with open(arguments.params) as file:
            params = json.load(file)
    except (OSError, json.JSONDecodeError) as error:
        fail(f"cannot read {arguments.params}: {error}")
    words = [arguments.word] if arguments.word is not None else list(range(32, 41))
    try:
        results = {word: jitter.estimate(params, word) for word in words}
    except (jitter.NoiseError, KeyError, ImportError, AttributeError) as error:
        fail(str(error))
    word = max(results, key=lambda w: results[w]["jitter_ps"])
    result = results[word]

    offsets = result["offset_hz"]
    figure, axes = plt.subplots(figsize=(6, 3.8))
    total = np.zeros_like(offsets)
    for name in jitter.SOURCES:
        level = result["phase_noise_dbc_hz"][name]
        total += 10 ** (level / 10)
        share = 100 * result["share"][name]
        axes.semilogx(offsets, level, label=f"{name} ({share:.1f}% of the variance)")
    axes.semilogx(offsets, 10 * np.log10(total), color="black", linewidth=2,
                  label=f"total, {result['jitter_ps']:.2f} ps rms")
    corner = params.get("corner", "unknown corner")
    axes.set_title(f"Estimated phase noise at the output, W = {word}, {corner} (model)")
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_ylim(top=max(-60.0, float(np.max(10 * np.log10(total))) + 10))
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    source = params.get("sources", {}).get("noise", "")
    if source:
        figure.text(0.01, 0.01, f"noise: {source}", fontsize=6)
    figure.tight_layout()
    figure.savefig(arguments.output, dpi=100)


if __name__ == "__main__":
    main()
