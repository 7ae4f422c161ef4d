# ------------------------------------------------------------------------------
# waves.py: reading ngspice waveform files
# ------------------------------------------------------------------------------

from pathlib import Path

import numpy as np


class WaveError(ValueError):
    pass


def read_wrdata(path):
    """{name: column} of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"{path} does not exist")
    lines = path.read_text().splitlines()
    if not lines:
        raise WaveError(f"{path} is empty")
    names = lines[0].split()
    if not names or names[0].lower() != "time":
        raise WaveError(f"{path}: the first line must name time and the signals, not {lines[0][:60]!r}")
    try:
        table = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise WaveError(f"{path}: unreadable number ({error})")
    if table.ndim != 2 or table.shape[0] < 2 or table.shape[1] != len(names):
        raise WaveError(f"{path}: expected {len(names)} columns and two rows or more")
    if not np.all(np.isfinite(table)):
        raise WaveError(f"{path}: holds a value that is not finite")
    time = table[:, 0]
    if np.any(np.diff(time) < 0):
        raise WaveError(f"{path}: time runs backwards")
    return {name.lower(): table[:, index] for index, name in enumerate(names)}
