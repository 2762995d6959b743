"""Per-instance threshold mismatch for a transistor block: every device gets its own draw.

A subcircuit instantiated twice (the comparator's two VCOs) shares one definition, so a `delvtrand=`
written into it would give both instances the same shift. copies() therefore writes a renamed copy of
every subcircuit for every place it is instantiated, down the hierarchy from the top, and appends to
each device line its own threshold shift

    delvtrand = N(0, sigma),  sigma = 30 mV / sqrt(nfin x nf)

drawn from the generator it is given, one draw per device in the order the devices are met (depth
first, in netlist order), so that a fixed seed gives a fixed set of shifts. Every device (an instance
line starting with N) must state nfin; nf defaults to 1. An instance of a subcircuit that is not in
the library, a device without nfin, or a device that already carries delvtrand raises MismatchError:
no device is left without its draw.
"""

import re
from typing import NamedTuple

import numpy as np

SIGMA_1FIN_V = 0.030


class MismatchError(ValueError):
    """The netlist cannot be given per-device draws."""


class Subckt(NamedTuple):
    name: str
    ports: list    # the words after the name: nodes, then any name=value defaults
    body: list


class Draw(NamedTuple):
    path: str      # hierarchical instance path of the device, e.g. "xvn.nst1a"
    fins: int      # nfin x nf
    sigma: float   # V
    shift: float   # V, the delvtrand written


def _logical_lines(text):
    """Lines with comments removed and '+' continuations joined."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        line = re.split(r"\s[$;]|^[$;]", line)[0].strip()
        if not line:
            continue
        if line.startswith("+"):
            if not lines:
                raise MismatchError(f"continuation line with nothing before it: {raw!r}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def parse(text):
    """Return {name (lower case): Subckt} for every .subckt in a netlist text."""
    library, current = {}, None
    for line in _logical_lines(text):
        words = line.split()
        key = words[0].lower()
        if key == ".subckt":
            if current is not None:
                raise MismatchError(f".subckt {words[1]} inside .subckt {current.name}")
            if len(words) < 2:
                raise MismatchError(f"a .subckt line without a name: {line!r}")
            current = Subckt(words[1].lower(), words[2:], [])
        elif key == ".ends":
            if current is None:
                raise MismatchError(f".ends without .subckt: {line!r}")
            library[current.name] = current
            current = None
        elif current is not None:
            current.body.append(line)
    if current is not None:
        raise MismatchError(f".subckt {current.name} has no .ends")
    return library


def fins(line):
    """nfin x nf of a device line (nf defaults to 1)."""
    params = dict(re.findall(r"(\w+)\s*=\s*([^\s=]+)", line.lower()))
    if "delvtrand" in params:
        raise MismatchError(f"device already carries delvtrand: {line!r}")
    try:
        nfin = float(params["nfin"])
        nf = float(params.get("nf", 1))
    except KeyError:
        raise MismatchError(f"device without nfin: {line!r}") from None
    except ValueError:
        raise MismatchError(f"nfin or nf is not a number: {line!r}") from None
    if not (nfin >= 1 and nf >= 1 and nfin == int(nfin) and nf == int(nf)):
        raise MismatchError(f"nfin and nf must be whole numbers >= 1: {line!r}")
    return int(nfin) * int(nf)


def _subckt_of(words):
    """The subcircuit name of an X line: the last word that is not a parameter."""
    names = [w for w in words[1:] if "=" not in w]
    if len(names) < 2:
        raise MismatchError(f"instance line without nodes and a subcircuit: {' '.join(words)!r}")
    return names[-1].lower(), words.index(names[-1])


def copies(library, top, new_top, rng, sigma_1fin=SIGMA_1FIN_V):
    """Return (netlist text, draws): renamed copies of `top` and everything below it, each device with
    its own delvtrand from rng (numpy Generator). The copy of `top` is named new_top; the others are
    named NAME__PATH after the instance path that uses them."""
    top = top.lower()
    if top not in library:
        raise MismatchError(f"no subcircuit {top} in the library (has {', '.join(sorted(library))})")
    out, draws = [], []

    def emit(name, copy_name, path):
        cell = library[name]
        text = [f".subckt {copy_name} {' '.join(cell.ports)}"]
        for line in cell.body:
            words = line.split()
            kind = words[0][0].lower()
            if kind == "n":
                n = fins(line)
                sigma = sigma_1fin / np.sqrt(n)
                shift = float(rng.normal(0.0, sigma))
                draws.append(Draw(f"{path}{words[0].lower()}", n, sigma, shift))
                text.append(f"{line} delvtrand={shift:.6e}")
            elif kind == "x":
                child, at = _subckt_of(words)
                if child not in library:
                    raise MismatchError(f"{path}{words[0]}: subcircuit {child} is not in the library, "
                                        "so its devices could not get their own draws")
                child_path = f"{path}{words[0].lower()}."
                child_copy = f"{child}__{child_path[:-1].replace('.', '_')}"
                words[at] = child_copy
                text.append(" ".join(words))
                emit(child, child_copy, child_path)
            elif kind == "m":
                raise MismatchError(f"{path}{words[0]}: an M device; this kit's devices are N (OSDI) lines")
            else:
                text.append(line)
        text.append(f".ends {copy_name}")
        out.append("\n".join(text))

    emit(top, new_top, "")
    return "\n\n".join(out) + "\n", draws
