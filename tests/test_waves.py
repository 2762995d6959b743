"""Reading wrdata files: the layout that ngspice writes with wr_singlescale and wr_vecnames.

The text below has that layout (a padded header of vector names, then rows with a leading space),
as ngspice 'wrdata FILE v(in) v(out) i(V1)' writes it for a small RC transient.
"""

import numpy as np
import pytest

from lofzq.waves import WaveError, read_wrdata


def approx(expected, abs=0.0):
    """pytest.approx without its default absolute slack of 1e-12, which would pass any pJ or ps."""
    return pytest.approx(expected, rel=1e-9, abs=abs)


GOOD = """\
 time            v(in)           v(out)          i(V1)          
 0.00000000e+00  0.00000000e+00  0.00000000e+00  0.00000000e+00 
 1.00000000e-14  1.00000000e-03  1.99960008e-07 -9.99800040e-07 
 2.00000000e-14  2.00000000e-03  7.99680064e-07 -1.99920016e-06 
"""


def write(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    return path


def test_reads_every_column_by_its_lower_case_name(tmp_path):
    waves = read_wrdata(write(tmp_path, GOOD), needed=["v(out)", "I(V1)"])
    assert set(waves) == {"time", "v(in)", "v(out)", "i(v1)"}
    assert waves["time"] == approx([0, 1e-14, 2e-14])
    assert waves["v(in)"] == approx([0, 1e-3, 2e-3])
    assert waves["i(v1)"] == approx([0, -9.99800040e-07, -1.99920016e-06])  # sign kept as written
    assert waves["v(out)"][2] == approx(7.99680064e-07)


def test_a_sweep_scale_is_also_time(tmp_path):
    waves = read_wrdata(write(tmp_path, " v-sweep  v(a)\n 0 1\n 0.5 2\n"))
    assert np.array_equal(waves["time"], waves["v-sweep"]) and waves["v(a)"] == approx([1, 2])


def test_missing_file(tmp_path):
    with pytest.raises(WaveError):
        read_wrdata(tmp_path / "none.txt")


def test_missing_vector(tmp_path):
    with pytest.raises(WaveError):
        read_wrdata(write(tmp_path, GOOD), needed=["v(pad)"])


@pytest.mark.parametrize("text", [
    "",
    " time v(a)\n",
    " time v(a)\n 0 1\n",                              # one row
    " 0 1\n 1 2\n 2 3\n",                              # no header of names
    " time v(a)\n 0 1\n 1 2 3\n",                      # a row too long
    " time v(a)\n 0 1\n 1\n",                          # a row too short
    " time v(a) v(b)\n 0 1 2\n 1 2 3\n 2 3\n",
    " time v(a)\n 0 1\n 1 2,5\n",                      # not a number
    " time v(a)\n 0 1\n 1 nan\n",
    " time v(a)\n 0 1\n 1 1e400\n",                    # infinite
    " time v(a)\n 0 1\n 2 2\n 1 3\n",                  # the scale goes backwards
])
def test_garbled_file_raises(tmp_path, text):
    with pytest.raises(WaveError):
        read_wrdata(write(tmp_path, text))


# Listed misses: faults of lofzq/waves.py that these cases show; each passes once it is fixed.

def test_one_row_and_blank_lines_raises(tmp_path):
    with pytest.raises(WaveError):
        read_wrdata(write(tmp_path, " time v(a)\n 0 1\n\n"))


def test_a_repeated_vector_name_raises(tmp_path):
    with pytest.raises(WaveError):
        read_wrdata(write(tmp_path, " time v(a) v(a)\n 0 1 2\n 1 3 4\n"))
