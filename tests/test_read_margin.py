"""lofzq/read_margin.py: the trained byte's read margin on the model, from a training log and the parameters."""

import pytest

from lofzq.read_margin import MarginError, case_margin, closure_ui, trace

# ui 100 ps; m = (|delta| 1 + w 3 + 3 x hypot(3, 4) = 15 + 8 / 2 = 4 + 0.5 x 20 / 2 = 5) / 100 = 0.28 UI
MODEL = ("logic: train model: ui_ps 100 pre_tog 2 burst 2 post_tog 8 dqs_rj_ps 3 dq_rj_ps 4 dq_dj_ps 8 a_mv 50 "
         "t_tr_ps 50 aper_ps 4 vdd_pp_mv 20")


def params(tmp_path, sens=-0.5):
    """path 200 + 2 c ps (D = 2 + 0.02 c UI), slicer offset 2 mV (delta 1 ps), hysteresis 4 mV (w 3 ps)."""
    lines = ["# test parameters"]
    lines += [f"path_ps {c} {200 + 2 * c}" for c in range(64)]
    lines += [f"vdd_ps_per_mv {c} {sens}" for c in range(64)]
    lines += ["slicer_offset_mv 0 2", "slicer_hyst_mv 0 4", "slicer_clk_q_ps 0 30"]
    path = tmp_path / "rd_model.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def case_lines(case, bits, own=None, failed=0, codes=range(64)):
    """bits: [(skew, offset, code, flagged)]; the trace passes bit 0 at codes 10..30, bit 1 at 20..40."""
    out = [f"logic: trace {case}: code {c} pass {int(20 <= c <= 40)}{int(10 <= c <= 30)}" for c in codes]
    out += [f"logic: train {case}: bit {b} skew {s:.3f} offset {o} code {c} flagged {int(f)}"
            for b, (s, o, c, f) in enumerate(bits)]
    if own is not None:
        out.append(f"logic: train {case}: read_margin_ui = {own:.4f}")
    out.append(f"logic: case {case}: 30 checks, {failed} failed")
    return out


# bit 0: x = 0 + 2.4 - 2 - 0 = 0.40, margin min(0.12, 0.32) = 0.12 (near the window's early edge)
# bit 1: x = 0 + 2.54 - 2 + 0.1 = 0.64, margin min(0.36, 0.08) = 0.08 (near its late edge)
BIT_EARLY = (0.0, 0, 20, False)
BIT_LATE = (-0.1, 0, 27, False)


def log(*cases):
    return "\n".join([MODEL] + [line for case in cases for line in case]) + "\n"


def test_closure_from_each_stated_term():
    stated = {"ui_ps": 100, "t_tr_ps": 50, "a_mv": 50, "aper_ps": 4, "dqs_rj_ps": 3, "dq_rj_ps": 4,
              "dq_dj_ps": 8, "vdd_pp_mv": 20}
    assert closure_ui(0, [-0.5], 2, 4, stated) == pytest.approx(0.28)
    assert closure_ui(0, [0.5], -2, 4, stated) == pytest.approx(0.28)     # magnitudes of offset and slope
    assert closure_ui(0, [-1.0], 2, 4, stated) == pytest.approx(0.33)     # twice the slope: +5 ps


def test_known_window_late_bit_is_the_worst(tmp_path):
    result = case_margin(log(case_lines("a", [BIT_EARLY, BIT_LATE], own=0.08)), "a", params(tmp_path))
    assert result["margin_ui"] == pytest.approx(0.08)
    assert result["worst_bit"] == 1
    (x0, m0, g0), (x1, m1, g1) = result["bits"]
    assert (x0, m0, g0) == pytest.approx((0.40, 0.28, 0.12))
    assert (x1, m1, g1) == pytest.approx((0.64, 0.28, 0.08))
    assert result["flagged"] == 0 and result["failed"] == 0


def test_both_orders(tmp_path):
    result = case_margin(log(case_lines("b", [BIT_LATE, BIT_EARLY], own=0.08)), "b", params(tmp_path))
    assert result["margin_ui"] == pytest.approx(0.08)
    assert result["worst_bit"] == 0
    # an early bit worse than a late one: bit 0 at code 16, x = 0.32, margin 0.04
    result = case_margin(log(case_lines("c", [(0.0, 0, 16, False), BIT_LATE], own=0.04)), "c", params(tmp_path))
    assert result["margin_ui"] == pytest.approx(0.04)
    assert result["worst_bit"] == 0


def test_sampling_point_outside_its_window_is_negative(tmp_path):
    # offset 1 puts the sampling point a whole UI late: x = 1.40, margin 1 - 0.28 - 1.40 = -0.68
    result = case_margin(log(case_lines("d", [(0.0, 1, 20, False), BIT_LATE], own=-0.68)), "d", params(tmp_path))
    assert result["margin_ui"] == pytest.approx(-0.68)
    assert result["worst_bit"] == 0


def test_flagged_bit_counts_as_no_margin(tmp_path):
    # bit 0 flagged at a code whose margin would be 0.12: the byte has none; the log's own figure covers bit 1
    result = case_margin(log(case_lines("e", [(0.0, 0, 20, True), BIT_LATE], own=0.08)), "e", params(tmp_path))
    assert result["margin_ui"] == 0.0
    assert result["worst_bit"] == 0 and result["flagged"] == 1


def test_trace_bit_order(tmp_path):
    text = log(case_lines("a", [BIT_EARLY, BIT_LATE], own=0.08))
    codes = trace(text, "a", 2)
    assert codes[10] == [True, False] and codes[35] == [False, True] and codes[25] == [True, True]
    assert codes[5] == [False, False]


def test_disagreeing_log_figure_fails(tmp_path):
    with pytest.raises(MarginError, match="disagree"):
        case_margin(log(case_lines("a", [BIT_EARLY, BIT_LATE], own=0.12)), "a", params(tmp_path))
    # a case with failed checks is not held to agreement
    result = case_margin(log(case_lines("a", [BIT_EARLY, BIT_LATE], own=0.12, failed=1)), "a", params(tmp_path))
    assert result["margin_ui"] == pytest.approx(0.08) and result["failed"] == 1


@pytest.mark.parametrize("mangle, match", [
    (lambda t: t.replace(MODEL + "\n", ""), "model"),
    (lambda t: t.replace(" dq_dj_ps 8", ""), "dq_dj_ps"),
    (lambda t: t.replace("skew -0.100", "skew late"), "not a number"),
    (lambda t: t.replace("offset 0 code 27", "offset -1 code 27"), "garbled"),
    (lambda t: t.replace("logic: train a: bit 0 ", "logic: train a: bit 2 "), "bits"),
    (lambda t: t.replace("logic: trace a: code 33 pass 10\n", ""), "traced codes"),
    (lambda t: t.replace("code 33 pass 10", "code 33 pass 1"), "bits traced"),
    (lambda t: t.replace("code 33 pass 10", "code 33 pass x0"), "garbled trace"),
    (lambda t: t.replace("logic: case a: 30 checks, 0 failed\n", ""), "checks"),
    (lambda t: t.replace("code 27 flagged", "code 64 flagged"), "code 64"),
    (lambda t: t + "logic: train a: bit 1 skew 0.000 offset 0 code 5 flagged 0\n", "twice"),
])
def test_garbled_log_fails(tmp_path, mangle, match):
    text = mangle(log(case_lines("a", [BIT_EARLY, BIT_LATE], own=0.08)))
    with pytest.raises(MarginError, match=match):
        case_margin(text, "a", params(tmp_path))


def test_missing_case_and_parameters_fail(tmp_path):
    text = log(case_lines("a", [BIT_EARLY, BIT_LATE], own=0.08))
    with pytest.raises(MarginError, match="no trained bits"):
        case_margin(text, "z", params(tmp_path))
    with pytest.raises(MarginError, match="no parameter file"):
        case_margin(text, "a", tmp_path / "none.txt")
    path = params(tmp_path)
    path.write_text(path.read_text().replace("slicer_hyst_mv 0 4\n", ""))
    with pytest.raises(MarginError, match="slicer_hyst_mv"):
        case_margin(text, "a", path)
