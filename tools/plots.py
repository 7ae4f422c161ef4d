#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plots.py: datasheet figures from bench run folders
# ------------------------------------------------------------------------------
# Writes the PNG files under doc/img from the text files that the ring, loop and
# noise benches leave in their run folders. The figures are generated, so they are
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


def ring_table(log):
    """{band: (f_bottom, f_mid, f_top)} in Hz from the per-band table that the ring bench prints."""
    bands = {}
    for line in Path(log).read_text().splitlines():
        words = line.split()
        if len(words) == 4 and words[0].isdigit():
            bands[int(words[0])] = tuple(float(word) * 1e9 for word in words[1:])
    if sorted(bands) != list(range(16)):
        raise SystemExit(f"{log}: no complete band table")
    return bands


def tuning_curves(log, vdd, output, title):
    bands = ring_table(log)
    control = [0.2, vdd / 2, vdd - 0.2]
    figure, axis = plt.subplots(figsize=(6, 4))
    for band, frequencies in bands.items():
        axis.plot(control, np.array(frequencies) / 1e9, "o-", markersize=3, color=plt.cm.viridis(band / 15))
        axis.text(control[-1] + 0.005, frequencies[-1] / 1e9, str(band), fontsize=6, va="center")
    axis.axhline(2.0, color="grey", linestyle=":")
    axis.axhline(4.0, color="grey", linestyle=":")
    axis.set_xlabel("VCTRL (V)")
    axis.set_ylabel("frequency (GHz)")
    axis.set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def phase_noise_by_source(folder, output, title):
    """Phase noise at the output by source and in total against offset, with the free-running ring dashed."""
    path = Path(folder) / "phase_noise.txt"
    lines = path.read_text().splitlines()
    names = lines[1].lstrip("# ").split() if len(lines) > 1 else []
    table = np.loadtxt(path, ndmin=2)
    if not names or names[0] != "offset_hz" or table.shape[1] != len(names):
        raise SystemExit(f"{path}: no table of phase noise by source")
    figure, axis = plt.subplots(figsize=(6, 4))
    for index, name in enumerate(names[1:], start=1):
        label = name.removesuffix("_dbc").replace("_", " ")
        style = {"total": dict(color="black", linewidth=2),
                 "ring free running": dict(color="grey", linestyle="--")}.get(label, {})
        axis.semilogx(table[:, 0], table[:, index], label=label, **style)
    axis.set_ylim(-160, -60)
    axis.set_xlabel("offset (Hz)")
    axis.set_ylabel("L (dBc/Hz)")
    axis.set_title(title, fontsize=9)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet figures")
    parser.add_argument("--loop", type=Path, help="run folder of the loop bench")
    parser.add_argument("--tuning", type=Path, help="command.log of a ring bench run, with its band table")
    parser.add_argument("--noise", type=Path, help="run folder of the noise bench")
    parser.add_argument("--vdd", type=float, default=0.7)
    parser.add_argument("--title", default="")
    parser.add_argument("--output", type=Path, required=True)
    arguments = parser.parse_args(argv)
    if arguments.loop:
        lock_transient(arguments.loop, arguments.output, arguments.title)
    elif arguments.tuning:
        tuning_curves(arguments.tuning, arguments.vdd, arguments.output, arguments.title)
    elif arguments.noise:
        phase_noise_by_source(arguments.noise, arguments.output, arguments.title)
    else:
        parser.error("give --loop, --tuning or --noise")
    return 0


if __name__ == "__main__":
    sys.exit(main())
