"""Test helpers for the companions of tb/blocks/ decks: load one, and write the waves its deck would."""

import importlib.util
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent


def companion(block):
    """tb/blocks/BLOCK.py as a module."""
    spec = importlib.util.spec_from_file_location(f"{block}_companion", ROOT / "tb" / "blocks" / f"{block}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def write_waves(folder, block, time, columns):
    """BLOCK.txt in folder as the deck's wrdata writes it: a header line, then time and each column."""
    names = ["time", *columns]
    rows = np.column_stack([time, *columns.values()])
    lines = [" ".join(names)] + [" ".join(f"{x:.6e}" for x in row) for row in rows]
    (folder / f"{block}.txt").write_text("\n".join(lines) + "\n")
