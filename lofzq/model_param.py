"""The real-number models' parameter files, as model/model_param.sv reads them.

A file holds '#' comment lines and one 'name index value' a line (index 0 for a scalar). The ZQ model
(lofzq/zq_model.py), the write path's model (lofzq/wr_model.py) and the read path's (lofzq/rd_model.py)
each write theirs into the run's folder with write_parameters() and read one back with read_parameters().
"""

import re
from pathlib import Path

import numpy as np

from lofzq.edges import MeasureError, number


class ModelError(RuntimeError):
    """A model's inputs are missing or garbled, or a model run failed."""


def write_parameters(path, rows, title, note=""):
    """Write rows (name, index, value) as a parameter file headed by the comment lines title and note;
    returns its path. A name that is not a word or a value that is not a finite number raises ModelError."""
    path = Path(path)
    lines = [f"# {title}"] + ([f"# {note}"] if note else [])
    for name, index, value in rows:
        if not re.fullmatch(r"[A-Za-z_]\w*", name):
            raise ModelError(f"parameter name {name!r} is not a word")
        try:
            value = number(value, name)
        except MeasureError as error:
            raise ModelError(str(error)) from None
        lines.append(f"{name} {int(index)} {value:.10g}")
    path.write_text("\n".join(lines) + "\n")
    return path


def read_parameters(path):
    """{name: {index: value}} from a parameter file; a missing file, a garbled line, a value that is not
    finite or a file without parameters raises ModelError."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no parameter file")
    table = {}
    for count, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        words = line.split()
        try:
            if len(words) != 3:
                raise ValueError
            name, index, value = words[0], int(words[1]), float(words[2])
        except ValueError:
            raise ModelError(f"{path}:{count}: not 'name index value': {line!r}") from None
        if not np.isfinite(value):
            raise ModelError(f"{path}:{count}: {name} is {value}")
        table.setdefault(name, {})[index] = value
    if not table:
        raise ModelError(f"{path}: no parameters")
    return table
