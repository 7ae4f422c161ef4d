# ------------------------------------------------------------------------------
# rawfile.py: ngspice raw files, noise tables and printed currents
# ------------------------------------------------------------------------------

import re
from pathlib import Path

import numpy as np

from .measure import MeasureError
from .waves import WaveError

WHITE_SOURCES    = ("id", "rd", "rs")
FLICKER_SOURCES  = ("1overf",)


def read_raw(path):
    """(plot name, [vector names], array of points by vectors) of a real ngspice ASCII raw file."""
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"{path} does not exist")
    lines = path.read_text().splitlines()
    fields = {}
    for index, line in enumerate(lines):
        if line.startswith("Variables:") or line.startswith("Values:"):
            fields[line[:-1]] = index
        elif ":" in line and "Variables:" not in fields:
            key, _, value = line.partition(":")
            fields[key.strip()] = value.strip()
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
        first, values = fields["Variables"], fields["Values"]
    except (KeyError, ValueError):
        raise WaveError(f"{path}: not an ngspice ASCII raw file")
    if fields.get("Flags", "").split()[:1] != ["real"]:
        raise WaveError(f"{path}: only real data is read, not {fields.get('Flags')!r}")
    names = [line.split()[1] for line in lines[first + 1:first + 1 + count] if len(line.split()) >= 2]
    words = " ".join(lines[values + 1:]).split()
    if len(names) != count or len(words) != points * (count + 1) or points < 1:
        raise WaveError(f"{path}: expected {points} points of {count} vectors")
    try:
        table = np.array(words, float).reshape(points, count + 1)[:, 1:]
    except ValueError as error:
        raise WaveError(f"{path}: unreadable number ({error})")
    if not np.all(np.isfinite(table)):
        raise WaveError(f"{path}: holds a value that is not finite")
    return fields.get("Plotname", ""), names, table


def spectrum(folder, stem):
    """(frequency, total output density, flicker output density) in units^2/Hz of a single noise analysis."""
    plot, names, table = read_raw(folder / f"{stem}.raw")
    lower = [name.lower() for name in names]
    if "Spectral" not in plot or "frequency" not in lower or "onoise_spectrum" not in lower:
        raise MeasureError(f"{stem}.raw holds no output noise spectrum")
    frequency = table[:, lower.index("frequency")]
    total = table[:, lower.index("onoise_spectrum")] ** 2
    flicker = sum((table[:, index] ** 2 for index, name in enumerate(lower)
                   if name.startswith("onoise_") and name.endswith("_1overf")), np.zeros_like(total))
    return frequency, total, np.minimum(flicker, total)


def device_densities(names, table, terminals, weights):
    """{device: (white, flicker)} channel noise current densities in A^2/Hz at each frequency.

    The analysis output is the sum of the holding currents, each times its net's
    weight, so a device's channel noise reaches it times the difference of the
    weights of its drain and source. A device with equal weights is left out.
    """
    names = [name.lower() for name in names]
    table = np.asarray(table, float)
    if table.ndim != 2 or table.shape[1] != len(names):
        raise MeasureError("the noise table does not match its vector names")
    columns = {}
    for index, name in enumerate(names):
        for source in WHITE_SOURCES + FLICKER_SOURCES:
            if name.startswith("onoise_") and name.endswith(f"_{source}"):
                columns.setdefault(name[7:-len(source) - 1], {}).setdefault(source, []).append(index)
    found = {}
    for device, (drain, source) in terminals.items():
        scale = (weights.get(drain, 0) - weights.get(source, 0)) ** 2
        if scale == 0:
            continue
        sources = columns.get(device.lower())
        if not sources or not any(name in sources for name in WHITE_SOURCES):
            raise MeasureError(f"the noise analysis has no channel noise of {device}")
        white = sum(table[:, index] ** 2 for name in WHITE_SOURCES for index in sources.get(name, []))
        flicker = sum(table[:, index] ** 2 for name in FLICKER_SOURCES for index in sources.get(name, []))
        found[device] = (np.asarray(white) / scale, np.asarray(flicker, float) / scale * np.ones(table.shape[0]))
    return found


def holding_currents(text, instants):
    """[{net: current into the holding source}] of each instant printed by a frozen deck."""
    found, current = [], None
    for line in text.splitlines():
        match = re.match(r"\s*instant (\d+)\s*$", line)
        if match:
            current = {}
            found.append(current)
            continue
        match = re.match(r"\s*i\(vh_([\w.]+)\)\s*=\s*([-+0-9.eE]+)", line)
        if match and current is not None:
            current[match[1]] = float(match[2])
    if len(found) != instants:
        raise MeasureError(f"the frozen deck printed {len(found)} operating points, not {instants}")
    return found
