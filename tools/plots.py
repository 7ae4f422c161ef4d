#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plots.py: datasheet figures from bench run folders
# ------------------------------------------------------------------------------
# Writes the PNG files under doc/img from the text files that the ring and loop
# benches leave in their run folders. The figures are generated, so they are
# committed together with this script.

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def lock_transient(folder, output, title):
    errors = np.loadtxt(folder / "phase_error.txt")
    control = np.loadtxt(folder / "vctrl.txt")
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.5))
    top.plot(errors[:, 0] * 1e9, errors[:, 1] * 1e12, ".-", markersize=3)
    top.axhline(10, color="grey", linestyle=":")
    top.axhline(-10, color="grey", linestyle=":")
    top.set_ylabel("phase error (ps)")
    top.set_ylim(-150, 150)
    top.set_title(title, fontsize=9)
    bottom.plot(control[:, 0] * 1e9, control[:, 1] * 1e3)
    bottom.set_ylabel("VCTRL (mV)")
    bottom.set_xlabel("time (ns)")
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def tuning_curves(table, output, title):
    data = np.loadtxt(table, ndmin=2)
    figure, axis = plt.subplots(figsize=(6, 4))
    for band in np.unique(data[:, 0]).astype(int):
        rows = data[data[:, 0] == band]
        axis.plot(rows[:, 1], rows[:, 2] / 1e9, "o-", markersize=3, label=str(band) if band % 3 == 0 else None)
    axis.axhline(2.0, color="grey", linestyle=":")
    axis.axhline(4.0, color="grey", linestyle=":")
    axis.set_xlabel("VCTRL (V)")
    axis.set_ylabel("frequency (GHz)")
    axis.set_title(title, fontsize=9)
    axis.legend(title="band", fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet figures")
    parser.add_argument("--loop", type=Path, help="run folder of the loop bench")
    parser.add_argument("--tuning", type=Path, help="tuning table of the ring bench: band, VCTRL, frequency")
    parser.add_argument("--title", default="")
    parser.add_argument("--output", type=Path, required=True)
    arguments = parser.parse_args(argv)
    if arguments.loop:
        lock_transient(arguments.loop, arguments.output, arguments.title)
    elif arguments.tuning:
        tuning_curves(arguments.tuning, arguments.output, arguments.title)
    else:
        parser.error("give --loop or --tuning")
    return 0


if __name__ == "__main__":
    sys.exit(main())
