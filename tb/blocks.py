"""Bench `blocks`: every leaf block's deck in tb/blocks/ at signoff's corner.

Each tb/blocks/BLOCK.sp loads its block with the next stage and echoes its figures as
'BLOCK_NAME = number' and 'deck_done = 1' at its end. A companion tb/blocks/BLOCK.py, where
there is one, has measure(values, folder) -> {figure: value}, which reads what the deck wrote
in its folder with the measurement code of lofzq/. Every figure is printed as 'name = number';
the rows of signoff/lofzq.toml judge those that the specification names.

BLOCKS=dly_line,slicer runs only those decks (while designing). A deck that fails stops the bench
with a non-zero exit: no figure of a failed run is printed.
"""

import importlib.util
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from lofzq.run import RunError, run_deck  # noqa: E402


def decks():
    every = sorted((ROOT / "tb" / "blocks").glob("*.sp"))
    wanted = [name for name in os.environ.get("BLOCKS", "").split(",") if name]
    if unknown := set(wanted) - {deck.stem for deck in every}:
        raise RunError(f"BLOCKS names no deck in tb/blocks/: {', '.join(sorted(unknown))}")
    return [deck for deck in every if not wanted or deck.stem in wanted]


def companion(deck):
    path = deck.with_suffix(".py")
    if not path.is_file():
        return None
    spec = importlib.util.spec_from_file_location(f"tb_blocks_{deck.stem}", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module.measure


def main():
    total = 0.0
    for deck in decks():
        values, folder, cpu_s = run_deck(deck.relative_to(ROOT), deck.stem)
        total += cpu_s
        figures = {key: value for key, value in values.items() if key != "deck_done"}
        if measure := companion(deck):
            figures |= measure(values, folder)
        for key, value in figures.items():
            print(f"{key} = {value:.6g}")
        print(f"{deck.stem}_cpu_s = {cpu_s:.1f}")
    print(f"blocks_cpu_s = {total:.1f}")


if __name__ == "__main__":
    try:
        main()
    except RunError as error:
        print(f"blocks bench failed: {error}", file=sys.stderr)
        sys.exit(1)
