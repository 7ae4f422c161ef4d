# ------------------------------------------------------------------------------
# rawfile.py: ngspice raw files, noise tables and printed values
# ------------------------------------------------------------------------------

import re
from pathlib import Path

import numpy as np

from .measure import MeasureError
from .waves import WaveError

# Noise sources of a device by the terminals that they join. The channel
# sources of a BSIM-CMG device join drain and source, its gate tunnelling shot
# noise joins the gate to the drain, the source or the body, and a resistor's
# two nodes are taken as d and s. Gate resistance and the correlated gate noise
# are off in the kit's cards and must stay zero.
SOURCE_TERMINALS = {"id": "ds", "rd": "ds", "rs": "ds", "1overf": "ds", "thermal": "ds",
                    "igd": "gd", "igbd": "gd", "igs": "gs", "igbs": "gs", "igb": "gb"}
FLICKER_SOURCES  = ("1overf",)
ZERO_SOURCES     = ("rg", "corl")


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


# ------------------------------------------------------------------------------
# Noise of each device
# ------------------------------------------------------------------------------

def device_key(instance, name):
    """The name that ngspice gives a device of a placed cell in its noise vectors (n.xvco.n12, r.xtail.rb)."""
    return f"{name[0].lower()}.{instance.lower()}.{name.lower()}"


def source_columns(names, device):
    """(index of the device's total, {source: [indices]}) of its output noise vectors."""
    lower = [name.lower() for name in names]
    head = f"onoise_{device.lower()}"
    total = lower.index(head) if head in lower else None
    sources = {}
    for index, name in enumerate(lower):
        if name.startswith(head + "_") and re.fullmatch(r"\w+", name[len(head) + 1:]) \
                and "_" not in name[len(head) + 1:]:
            sources.setdefault(name[len(head) + 1:], []).append(index)
    return total, sources


def device_spectra(names, table, devices):
    """{device: (total, flicker)} output noise densities of each device in units^2/Hz at each frequency.

    Every device must have its vectors, and the devices must make up the whole
    output noise, so that no element outside them adds to it unseen.
    """
    names = [name.lower() for name in names]
    table = np.asarray(table, float)
    if table.ndim != 2 or table.shape[1] != len(names):
        raise MeasureError("the noise table does not match its vector names")
    if "onoise_spectrum" not in names:
        raise MeasureError("the noise table holds no output spectrum")
    found = {}
    for device in devices:
        total, sources = source_columns(names, device)
        if total is None:
            raise MeasureError(f"the noise analysis has no noise of {device}")
        flicker = sum((table[:, index] ** 2 for source in FLICKER_SOURCES for index in sources.get(source, [])),
                      np.zeros(table.shape[0]))
        found[device] = (table[:, total] ** 2, flicker)
    whole = table[:, names.index("onoise_spectrum")] ** 2
    summed = sum((total for total, _ in found.values()), np.zeros(table.shape[0]))
    if np.any(np.abs(summed - whole) > 1e-3 * whole + 1e-300):
        share = float(np.max(np.abs(summed - whole) / np.maximum(whole, 1e-300)))
        raise MeasureError(f"the devices make up the output noise only within {share * 100:.3g}%")
    return found


def pair_densities(names, table, terminals, weights):
    """{device: {pair: (white, flicker)}} noise current densities in A^2/Hz between terminal pairs.

    terminals maps each device to its nets by terminal letter (d, g, s, b). The
    analysis output is the sum of the holding currents, each times its net's
    weight, so a source between two nets reaches it times the difference of
    their weights. A pair on equal weights carries nothing out of the device
    and is given as zero.
    """
    names = [name.lower() for name in names]
    table = np.asarray(table, float)
    if table.ndim != 2 or table.shape[1] != len(names):
        raise MeasureError("the noise table does not match its vector names")
    found = {}
    for device, nets in terminals.items():
        total, sources = source_columns(names, device)
        if total is None or not any(source in sources for source in ("id", "thermal")):
            raise MeasureError(f"the noise analysis has no channel noise of {device}")
        pairs = {}
        for source, indices in sources.items():
            density = sum(table[:, index] ** 2 for index in indices)
            if source in ZERO_SOURCES:
                if np.any(density > 0):
                    raise MeasureError(f"{device} has {source} noise, which the bench does not place")
                continue
            if source not in SOURCE_TERMINALS:
                raise MeasureError(f"no rule for the noise source {source} of {device}")
            pair = SOURCE_TERMINALS[source]
            scale = (weights.get(nets[pair[0]], 0) - weights.get(nets[pair[1]], 0)) ** 2
            white, flicker = pairs.get(pair, (np.zeros(table.shape[0]), np.zeros(table.shape[0])))
            share = density / scale if scale else np.zeros(table.shape[0])
            if source in FLICKER_SOURCES:
                flicker = flicker + share
            else:
                white = white + share
            pairs[pair] = (white, flicker)
        found[device] = pairs
    return found


# ------------------------------------------------------------------------------
# Printed values
# ------------------------------------------------------------------------------

def printed_values(text, instants):
    """[{vector: value}] of each instant that a frozen deck announced with 'instant N' and then printed."""
    found, current = [], None
    for line in text.splitlines():
        match = re.match(r"\s*instant (\d+)\s*$", line)
        if match:
            if int(match[1]) != len(found):
                raise MeasureError(f"the frozen deck printed instant {match[1]} out of order")
            current = {}
            found.append(current)
            continue
        match = re.match(r"\s*([iv]\([\w.]+\))\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match and current is not None:
            current[match[1].lower()] = float(match[2])
    if len(found) != instants:
        raise MeasureError(f"the frozen deck printed {len(found)} operating points, not {instants}")
    return found
