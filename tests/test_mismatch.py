"""Tests of lofzq.mismatch: every device of every instance gets its own draw, with the right sigma."""

import re

import numpy as np
import pytest

from lofzq.mismatch import MismatchError, copies, fins, parse

LIB = """
* a two-level block: top with two instances of one leaf and a device of its own
.subckt leaf a b vdd vss
N1 a b vss vss nmos_lvt l=20n nfin=4 nf=25 $ 100 fins
N2 a b vdd vdd pmos_lvt l=20n
+ nfin=1
R1 a b {1k*rfac}
.ends leaf
.subckt top in out vdd vss
Xa in mid vdd vss leaf
Xb mid out vdd vss LEAF
Nt out in vss vss nmos_lvt l=20n nfin=2 nf=2
Cw mid vss {0.15f*wire_x}
.ends top
"""


def test_fins_and_sigma_rule():
    assert fins("N1 a b c d nmos_lvt l=20n nfin=4 nf=25") == 100
    assert fins("N1 a b c d nmos_lvt l=20n nfin=3") == 3
    with pytest.raises(MismatchError):
        fins("N1 a b c d nmos_lvt l=20n")
    with pytest.raises(MismatchError):
        fins("N1 a b c d nmos_lvt nfin=2 delvtrand=0.01")
    with pytest.raises(MismatchError):
        fins("N1 a b c d nmos_lvt nfin=2.5")


def test_each_instance_gets_its_own_copy_and_draws():
    lib = parse(LIB)
    text, draws = copies(lib, "top", "top_mc", np.random.default_rng(3))
    assert [d.path for d in draws] == ["xa.n1", "xa.n2", "xb.n1", "xb.n2", "nt"]
    assert [d.fins for d in draws] == [100, 1, 100, 1, 4]
    assert [d.sigma for d in draws] == pytest.approx([0.003, 0.030, 0.003, 0.030, 0.015])
    assert draws[0].shift != draws[2].shift          # the two instances differ
    names = re.findall(r"^\.subckt (\S+)", text, re.M)
    assert names == ["leaf__xa", "leaf__xb", "top_mc"]
    assert "Xa in mid vdd vss leaf__xa" in text and "Xb mid out vdd vss leaf__xb" in text
    assert text.count("delvtrand=") == 5
    assert "{0.15f*wire_x}" in text and "{1k*rfac}" in text
    # every shift written is the one drawn
    written = [float(x) for x in re.findall(r"delvtrand=(\S+)", text)]
    order = {"leaf__xa": 0, "leaf__xb": 2, "top_mc": 4}
    assert sorted(written) == pytest.approx(sorted(d.shift for d in draws), rel=1e-5)
    assert order


def test_same_seed_same_draws_and_the_spread_is_the_rule():
    lib = parse(LIB)
    a = copies(lib, "top", "t", np.random.default_rng(11))[1]
    b = copies(lib, "top", "t", np.random.default_rng(11))[1]
    assert [d.shift for d in a] == [d.shift for d in b]
    # over many seeds the 1-fin devices spread 10x the 100-fin ones (30 mV vs 3 mV)
    shifts = np.array([[d.shift for d in copies(lib, "top", "t", np.random.default_rng(s))[1]]
                       for s in range(400)])
    assert np.std(shifts[:, 1]) == pytest.approx(0.030, rel=0.12)
    assert np.std(shifts[:, 0]) == pytest.approx(0.003, rel=0.12)


def test_missing_cell_or_broken_netlist_fails():
    lib = parse(LIB.replace("Xb mid out vdd vss LEAF", "Xb mid out vdd vss INVx1_ASAP7_75t_R"))
    with pytest.raises(MismatchError):
        copies(lib, "top", "t", np.random.default_rng(1))
    with pytest.raises(MismatchError):
        copies(parse(LIB), "nosuch", "t", np.random.default_rng(1))
    with pytest.raises(MismatchError):
        parse(".subckt a x y\nN1 x y 0 0 nmos_lvt nfin=1\n")       # no .ends
    with pytest.raises(MismatchError):
        copies(parse(LIB.replace("nfin=2 nf=2", "nf=2")), "top", "t", np.random.default_rng(1))
