"""Read the waveforms that an ngspice deck writes with `wrdata`.

Decks write with `set wr_singlescale` and `set wr_vecnames`, so the file is one header line of
vector names (the first is the time or sweep scale) and rows of numbers. A missing file, a
missing vector, an empty table or a row that does not parse raises WaveError: a measurement
never runs on a part of its input.
"""

from pathlib import Path

import numpy as np


class WaveError(ValueError):
    """The waveform file is missing, empty or garbled."""


def read_wrdata(path, needed=()):
    """Return {name: numpy array} for every column of a wrdata file, with the scale as 'time'.

    needed: names that must be present (as written by ngspice, e.g. 'v(pad)' or 'i(vddq_drv)').
    """
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"{path}: no such waveform file")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise WaveError(f"{path}: fewer than two rows of data")
    names = lines[0].split()
    if not names or _is_number(names[0]):
        raise WaveError(f"{path}: the first line holds no vector names (set wr_vecnames in the deck)")
    if len({name.lower() for name in names}) != len(names):
        raise WaveError(f"{path}: a vector name is repeated in the header")
    try:
        table = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise WaveError(f"{path}: a row does not parse: {error}") from None
    if table.ndim != 2 or table.shape[1] != len(names):
        raise WaveError(f"{path}: rows do not have the {len(names)} columns that the header names")
    if not np.all(np.isfinite(table)):
        raise WaveError(f"{path}: holds NaN or infinite values")
    waves = {name.lower(): table[:, index] for index, name in enumerate(names)}
    waves["time"] = table[:, 0]
    if np.any(np.diff(waves["time"]) < 0):
        raise WaveError(f"{path}: the scale goes backwards")
    if missing := [name for name in needed if name.lower() not in waves]:
        raise WaveError(f"{path}: no vector {', '.join(missing)} (has {', '.join(names)})")
    return waves


def _is_number(word):
    try:
        float(word)
    except ValueError:
        return False
    return True
