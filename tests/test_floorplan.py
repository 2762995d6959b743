"""The long-net table of doc/floorplan.md against the per-track figures of spice/wire.sp, and its via table
against the via arrays of spice/pad_strap.sp."""

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
COLUMNS = ("layer", "tracks", "length (um)", "r (ohm)", "c (fF)")
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "k": 1e3}


def wire_params(text):
    """{layer: (ohm/um, fF/um)} from the deck's `.param mN_rum=... mN_cum=...` lines."""
    found = {}
    for line in re.findall(r"(?im)^\.param\s+(.*)$", text):
        for name, number, unit in re.findall(r"(\w+)\s*=\s*([-+0-9.eE]+)([a-z]?)(?=\s|$)", line):
            found[name.lower()] = float(number) * SCALE[unit.lower()]
    layers = {}
    for name in found:
        if match := re.fullmatch(r"(m\d+)_rum", name):
            layer = match[1]
            if f"{layer}_cum" not in found:
                raise ValueError(f"{layer}_rum without {layer}_cum")
            layers[layer.upper()] = (found[name], found[f"{layer}_cum"] / 1e-15)
    if not layers:
        raise ValueError("no .param mN_rum/mN_cum line")
    return layers


def net_table(text, columns=COLUMNS):
    """The rows of the first Markdown table whose header holds every one of columns, as dicts."""
    lines = text.splitlines()
    for k, line in enumerate(lines):
        header = [cell.strip().lower() for cell in line.strip().strip("|").split("|")]
        if not line.startswith("|") or not all(column.lower() in header for column in columns):
            continue
        rows = []
        for body in lines[k + 2:]:
            if not body.startswith("|"):
                break
            cells = [cell.strip() for cell in body.strip().strip("|").split("|")]
            if len(cells) != len(header):
                raise ValueError(f"row with {len(cells)} cells under a header of {len(header)}: {body}")
            rows.append(dict(zip(header, cells)))
        if not rows:
            raise ValueError("the net table has no rows")
        return rows
    raise ValueError("no table with columns " + ", ".join(columns))


def check_rows(rows, layers):
    """Each row's R and C against rum*len/tracks and cum*len*tracks; returns the rows checked."""
    for row in rows:
        rum, cum = layers[row["layer"]]
        length, tracks = float(row["length (um)"]), int(row["tracks"])
        assert float(row["r (ohm)"]) == pytest.approx(rum * length / tracks, rel=2e-3), row
        assert float(row["c (ff)"]) == pytest.approx(cum * length * tracks, rel=2e-3), row
    return len(rows)


def test_doc_table_matches_wire_params():
    layers = wire_params((ROOT / "spice" / "wire.sp").read_text())
    assert set(layers) == {"M5", "M6", "M7"}
    rows = net_table((ROOT / "doc" / "floorplan.md").read_text())
    assert {row["layer"] for row in rows} == {"M5", "M6", "M7"}
    assert check_rows(rows, layers) >= 8


def test_known_answer():
    layers = wire_params(".param m7_rum=12.53 m7_cum=0.1470f\n")
    assert layers["M7"] == pytest.approx((12.53, 0.1470))
    table = ("| net | layer | tracks | length (um) | R (ohm) | C (fF) |\n|---|---|---|---|---|---|\n"
             "| ck | M7 | 4 | 100 | 313.3 | 58.80 |\n")
    assert check_rows(net_table(table), layers) == 1


@pytest.mark.parametrize("r, c", [("626.5", "58.80"), ("313.3", "29.40"), ("1253", "14.70")])
def test_wrong_figure_fails(r, c):
    layers = wire_params(".param m7_rum=12.53 m7_cum=0.1470f\n")
    table = ("| net | layer | tracks | length (um) | R (ohm) | C (fF) |\n|---|---|---|---|---|---|\n"
             f"| ck | M7 | 4 | 100 | {r} | {c} |\n")
    with pytest.raises(AssertionError):
        check_rows(net_table(table), layers)


def test_missing_table_fails():
    with pytest.raises(ValueError, match="no table"):
        net_table("# Byte floorplan\n\n| block | from (um) | to (um) |\n|---|---|---|\n| DQ0 | 0 | 40 |\n")
    with pytest.raises(ValueError, match="no .param"):
        wire_params(".subckt wire a b vss len=100\n.ends wire\n")


VIA_COLUMNS = ("via", "kohm per cut", "cuts", "r (ohm)")


def via_params(text):
    """{via: (ohm per cut, cuts)} from pad_strap.sp's `.param vN_rcut=... vN_cuts=...` lines."""
    found = {}
    for line in re.findall(r"(?im)^\.param\s+(.*)$", text):
        for name, number in re.findall(r"(v\d+_(?:rcut|cuts))\s*=\s*([-+0-9.eE]+)(?=\s|$)", line, re.I):
            found[name.lower()] = float(number)
    vias = {}
    for name in found:
        if match := re.fullmatch(r"(v\d+)_rcut", name):
            via = match[1]
            if f"{via}_cuts" not in found:
                raise ValueError(f"{via}_rcut without {via}_cuts")
            vias[via.upper()] = (found[name], found[f"{via}_cuts"])
    if not vias:
        raise ValueError("no .param vN_rcut/vN_cuts line")
    return vias


def via_table(text):
    """The rows of the first Markdown table whose header holds every one of VIA_COLUMNS."""
    return net_table(text, VIA_COLUMNS)


def check_vias(rows, vias):
    """Each row's figure per cut, cut count and R = ohm per cut / cuts against the deck's; returns the rows."""
    assert {row["via"] for row in rows} == set(vias)
    for row in rows:
        rcut, cuts = vias[row["via"]]
        assert float(row["kohm per cut"]) * 1e3 == pytest.approx(rcut, rel=1e-3), row
        assert int(row["cuts"]) == cuts, row
        assert float(row["r (ohm)"]) == pytest.approx(rcut / cuts, rel=2e-3), row
    return len(rows)


def test_doc_via_table_matches_pad_strap():
    vias = via_params((ROOT / "spice" / "pad_strap.sp").read_text())
    assert set(vias) == {f"V{k}" for k in range(1, 10)}
    rows = via_table((ROOT / "doc" / "floorplan.md").read_text())
    assert check_vias(rows, vias) == 9


VIA_DOC = ("| via | from | to | kohm per cut | cuts | R (ohm) |\n|---|---|---|---|---|---|\n"
           "| V1 | M1 | M2 | {k} | {n} | {r} |\n")


def test_via_known_answer():
    vias = via_params(".param v1_rcut=17.2\n.param v1_cuts=1024\n")
    assert vias == {"V1": (17.2, 1024)}
    assert check_vias(via_table(VIA_DOC.format(k="0.0172", n="1024", r="0.0168")), vias) == 1


@pytest.mark.parametrize("k, n, r", [("0.0344", "1024", "0.0168"), ("0.0172", "512", "0.0168"),
                                     ("0.0172", "1024", "0.0336"), ("0.0172", "1024", "0.0084")])
def test_via_wrong_figure_fails(k, n, r):
    vias = via_params(".param v1_rcut=17.2 v1_cuts=1024\n")
    with pytest.raises(AssertionError):
        check_vias(via_table(VIA_DOC.format(k=k, n=n, r=r)), vias)


def test_via_missing_fails():
    with pytest.raises(ValueError, match="without v1_cuts"):
        via_params(".param v1_rcut=17.2\n")
    with pytest.raises(ValueError, match="no .param"):
        via_params(".subckt pad_strap a b vss\n.ends pad_strap\n")
    with pytest.raises(AssertionError):
        check_vias(via_table(VIA_DOC.format(k="0.0172", n="1024", r="0.0168")),
                   {"V1": (17.2, 1024), "V2": (17.2, 1024)})
