"""Benches `blocks` and `delay`, and the decks of bench `zqmodel`: leaf blocks' decks in tb/blocks/ at signoff's corner.

Each tb/blocks/BLOCK.sp loads its block with the next stage and echoes its figures as
'BLOCK_NAME = number' and 'deck_done = 1' at its end. A companion tb/blocks/BLOCK.py, where
there is one, has measure(values, folder) -> {figure: value}, which reads what the deck wrote
in its folder with the measurement code of lofzq/. Every figure is printed as 'name = number';
the rows of signoff/lofzq.toml judge those that the specification names.

    python3 tb/blocks.py            bench blocks: every deck that no other bench owns
    python3 tb/blocks.py delay      bench delay: the delay line's deck alone (dqs_step_ps, dqs_range_ps)
    python3 tb/blocks.py zqmodel    the decks of bench zqmodel alone: the driver leg's conductance per
                                    code and the comparator (bench zqmodel itself is tb/zqmodel.py,
                                    which runs them through run() and then the model)

A planted fault reruns its bench at every corner, so the decks that a fault or a model row sits on
are benches of their own and short. BLOCKS=dly_line,slicer runs only those decks of the bench (while
designing). A deck that fails stops the bench with a non-zero exit: no figure of a failed run is printed.
"""

import importlib.util
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from lofzq.run import RunError, run_deck  # noqa: E402

# Decks that belong to a bench other than `blocks`.
OWNED = {"delay": ["dly_line"], "zqmodel": ["drv_leg", "tdcmp"]}


def decks(bench):
    every = {deck.stem: deck for deck in sorted((ROOT / "tb" / "blocks").glob("*.sp"))}
    if bench == "blocks":
        owned = {name for names in OWNED.values() for name in names}
        mine = [name for name in every if name not in owned]
    elif bench in OWNED:
        mine = OWNED[bench]
    else:
        raise RunError(f"no bench {bench!r}: give blocks, {', '.join(OWNED)}")
    if missing := [name for name in mine if name not in every]:
        raise RunError(f"tb/blocks/ has no deck {', '.join(missing)}")
    wanted = [name for name in os.environ.get("BLOCKS", "").split(",") if name]
    if unknown := set(wanted) - set(mine):
        raise RunError(f"BLOCKS names no deck of bench {bench}: {', '.join(sorted(unknown))}")
    return [every[name] for name in mine if not wanted or name in wanted]


def companion(deck):
    path = deck.with_suffix(".py")
    if not path.is_file():
        return None
    spec = importlib.util.spec_from_file_location(f"tb_blocks_{deck.stem}", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module.measure


def run(bench):
    """Run the bench's decks at signoff's corner, printing each deck's figures and CPU seconds.

    Returns ({deck name: (figures, folder)}, total CPU seconds of the decks).
    """
    total, results = 0.0, {}
    for deck in decks(bench):
        values, folder, cpu_s = run_deck(deck.relative_to(ROOT), deck.stem)
        total += cpu_s
        figures = {key: value for key, value in values.items() if key != "deck_done"}
        if measure := companion(deck):
            figures |= measure(values, folder)
        for key, value in figures.items():
            print(f"{key} = {value:.6g}")
        print(f"{deck.stem}_cpu_s = {cpu_s:.1f}")
        results[deck.stem] = (figures, folder)
    return results, total


def main(argv):
    if len(argv) > 1:
        raise RunError("give at most one bench name")
    bench = argv[0] if argv else "blocks"
    _, total = run(bench)
    print(f"{bench}_cpu_s = {total:.1f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except RunError as error:
        print(f"blocks bench failed: {error}", file=sys.stderr)
        sys.exit(1)
