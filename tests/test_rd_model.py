"""lofzq/rd_model.py: the read path's model parameters from the delay table and the decks' figures."""

import pytest

from lofzq.rd_model import (ModelError, interpolate_table, parameters, read_delay_table, read_parameters,
                             write_parameters)

DQS_VDD = {"dqs_vdd_delay_c0_ps": 170.0, "dqs_vdd_delay_c63_ps": 170.0 + 63 * 3.5,
           "dqs_vdd_c0_even_ps_per_mv": -0.2, "dqs_vdd_c0_odd_ps_per_mv": -0.4,
           "dqs_vdd_c63_even_ps_per_mv": -0.6, "dqs_vdd_c63_odd_ps_per_mv": -0.8}
SLICER = {"slicer_offset_mv": -0.4, "slicer_hyst_mv": 0.9, "slicer_clk_q_ps": 39.0}


def linear(step=3.5, start=125.0):
    return {code: start + step * code for code in range(64)}


def rows_of(rows, name):
    return {index: value for n, index, value in rows if n == name}


def test_path_is_dqs_vdd_at_code_0_plus_the_line_above_code_0():
    rows = parameters(linear(), DQS_VDD, SLICER)
    path = rows_of(rows, "path_ps")
    assert sorted(path) == list(range(64))
    assert path[0] == pytest.approx(170.0)
    assert path[10] == pytest.approx(205.0)      # 170 + 10 x 3.5: not the line's own 125 + 35
    assert path[63] == pytest.approx(390.5)


def test_vdd_slope_mean_of_clocks_linear_in_code_with_its_sign():
    rows = parameters(linear(), DQS_VDD, SLICER)
    slope = rows_of(rows, "vdd_ps_per_mv")
    assert slope[0] == pytest.approx(-0.3)
    assert slope[63] == pytest.approx(-0.7)
    assert slope[21] == pytest.approx(-0.3 - 0.4 / 3)


def test_slicer_figures_passed_on():
    rows = parameters(linear(), DQS_VDD, SLICER)
    assert rows_of(rows, "slicer_offset_mv") == {0: -0.4}
    assert rows_of(rows, "slicer_hyst_mv") == {0: 0.9}
    assert rows_of(rows, "slicer_clk_q_ps") == {0: 39.0}


def test_disagreement_at_code_63_fails():
    # a table with twice the step puts code 63 220 ps away from dqs_vdd's own figure
    with pytest.raises(ModelError, match="code 63"):
        parameters(linear(step=7.0), DQS_VDD, SLICER)


def test_table_not_rising_fails_in_either_order():
    table = linear()
    table[30], table[31] = table[31], table[30]
    with pytest.raises(ModelError, match="does not rise"):
        parameters(table, DQS_VDD, SLICER)
    table = linear()
    table[40] = table[39]
    with pytest.raises(ModelError, match="does not rise"):
        parameters(table, DQS_VDD, SLICER)


def test_missing_code_or_figure_fails():
    table = linear()
    del table[17]
    with pytest.raises(ModelError, match="0..63"):
        parameters(table, DQS_VDD, SLICER)
    with pytest.raises(ModelError, match="dqs_vdd_c63_odd"):
        parameters(linear(), {k: v for k, v in DQS_VDD.items() if k != "dqs_vdd_c63_odd_ps_per_mv"}, SLICER)
    with pytest.raises(ModelError, match="slicer_hyst"):
        parameters(linear(), DQS_VDD, {"slicer_offset_mv": 0.1, "slicer_clk_q_ps": 39.0})
    with pytest.raises(ModelError):
        parameters(linear(), DQS_VDD | {"dqs_vdd_delay_c0_ps": "nan"}, SLICER)


def test_delay_table_file(tmp_path):
    path = tmp_path / "dly_line_codes.csv"
    path.write_text("code,rise_ps,fall_ps\n" + "".join(f"{c},{125 + 3 * c},{127 + 3 * c}\n" for c in range(64)))
    table = read_delay_table(path)
    assert table[0] == pytest.approx(126.0)
    assert table[63] == pytest.approx(126.0 + 189.0)
    path.write_text("code,rise_ps,fall_ps\n0,1.0\n")
    with pytest.raises(ModelError, match=":2:"):
        read_delay_table(path)
    path.write_text("code,rise,fall\n0,1,2\n")
    with pytest.raises(ModelError, match="first line"):
        read_delay_table(path)
    path.write_text("code,rise_ps,fall_ps\n0,1,2\n0,1,2\n")
    with pytest.raises(ModelError, match="twice"):
        read_delay_table(path)
    with pytest.raises(ModelError, match="no delay table"):
        read_delay_table(tmp_path / "none.csv")


def test_parameter_file_round_trip_and_garbled(tmp_path):
    rows = parameters(linear(), DQS_VDD, SLICER)
    path = write_parameters(tmp_path / "rd_model.txt", rows, note="test")
    table = read_parameters(path)
    assert table["path_ps"][63] == pytest.approx(390.5)
    assert len(table["vdd_ps_per_mv"]) == 64
    path.write_text("path_ps 0\n")
    with pytest.raises(ModelError, match="name index value"):
        read_parameters(path)
    with pytest.raises(ModelError):
        write_parameters(tmp_path / "x.txt", [("bad name", 0, 1.0)])


def measured_groups(step=3.5, fine=1.0, start=125.0):
    """Codes of c[5:2] = 0, 1, 2, 14, 15 with c[1:0] = 0..3: coarse step 4 x step, fine offsets f x fine
    (falling edge 2 ps slower than the rising one)."""
    return {4 * g + f: (start + 4 * step * g + fine * f, start + 4 * step * g + fine * f + 2.0)
            for g in (0, 1, 2, 14, 15) for f in range(4)}


def test_interpolated_table_linear_in_coarse_at_each_fine_code():
    measured = measured_groups()
    measured[56] = (125.0 + 14 * 14.0 + 3.0, 125.0 + 14 * 14.0 + 5.0)   # group 14, c[1:0] = 0 a little slow
    table = interpolate_table(measured)
    assert sorted(table) == list(range(64))
    assert table[5] == measured[5]                                         # measured codes kept
    assert table[13] == pytest.approx((125.0 + 14.0 * 3 + 1.0, 125.0 + 14.0 * 3 + 3.0))
    # code 32 (group 8, fine 0): halfway between groups 2 and 14 at fine 0, each edge on its own
    assert table[32][0] == pytest.approx((measured[8][0] + measured[56][0]) / 2)
    assert table[32][1] == pytest.approx((measured[8][1] + measured[56][1]) / 2)
    # code 33 (fine 1) follows fine 1's groups, untouched by code 56
    assert table[33][0] == pytest.approx(125.0 + 14.0 * 8 + 1.0)


def test_interpolation_needs_exactly_the_measured_codes():
    measured = measured_groups()
    del measured[61]
    with pytest.raises(ModelError, match="codes"):
        interpolate_table(measured)
    measured = measured_groups()
    measured[30] = (200.0, 200.0)
    with pytest.raises(ModelError, match="codes"):
        interpolate_table(measured)
