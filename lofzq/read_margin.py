"""The read sampling margin of a byte trained on the read path's real-number model, and its training trace.

tb/logic/logic_train.sv runs rtl/train.sv on the model (model/rd_*.sv) and prints, for each case it runs:

    logic: train model: ui_ps U pre_tog P burst B post_tog Q dqs_rj_ps .. dq_rj_ps .. dq_dj_ps .. a_mv ..
                        t_tr_ps .. aper_ps .. vdd_pp_mv ..          (once: the model's stated values)
    logic: trace CASE: code C pass BITS                              (step 3: each code's verdict, bit 7 first)
    logic: train CASE: bit B skew S offset O code C flagged F        (the trained settings, each bit)
    logic: train CASE: read_margin_ui = M                            (the bench's own figure, if a bit trained)
    logic: case CASE: N checks, F failed                             (its checks against the model's timing)

Definition (all in UI, UI = ui_ps). The read-DQS path delays the strobe by D(c) = path_ps[c] / UI at delay
code c (the parameter file, lofzq/rd_model.py). Strobe edge k samples bit b at k + D(c) - PRE_TOG - s_b
UIs into the burst (DQ edge-aligned with the strobe, skewed by s_b), and deser takes edge o (the trained
whole-UI offset) as the burst's first bit, so the trained sampling point of bit b lies

    x_b = o_b + D(c_b) - PRE_TOG - s_b         from the start of the bit that it must read.

The bit's pass window on the model is [m(c), 1 - m(c)] of the bit, where m(c) is the model's eye closure
at code c (rd_slicer, rd_dram and rd_dqs, as tb/logic/logic_train.sv's closure_ui):

    m(c) = (|delta| + w + 3 sqrt(DQS_RJ^2 + DQ_RJ^2) + DQ_DJ / 2 + |sens(c)| VDD_PP / 2) / UI
    delta = offset T_TR / (2 A)      the slicer's measured offset moved onto the time axis by the line's ramp
    w = APER / 2 + (hyst / 2) T_TR / (2 A)   the slicer's stated aperture and its measured hysteresis
    3 sqrt(..)                       the strobe's and DQ's random jitter (stated, rms) at 3 sigma
    DQ_DJ / 2                        DQ's bounded spread (stated, peak to peak)
    |sens(c)| VDD_PP / 2             the stated VDD bounce through the path's measured sensitivity

The bit's margin is the smaller distance from its sampling point to its window's edges,
min(x_b - m(c_b), 1 - m(c_b) - x_b), negative when the point lies outside the window. A bit that training
flagged (no whole-UI offset, or no single run of passing codes) has no trained sampling point: it counts
as min(its margin at the settings train left, 0). The byte's read margin is the least over its bits.

Anything missing, repeated or garbled in the log or the parameter file raises MarginError; so does a case
whose checks all passed and whose own read_margin_ui (over the bits that trained) disagrees with this one
over the same bits by more than 1e-3 UI.
"""

import math
import re

from lofzq.rd_model import CODES, ModelError, read_parameters

STATED = ("ui_ps", "pre_tog", "burst", "post_tog", "dqs_rj_ps", "dq_rj_ps", "dq_dj_ps", "a_mv", "t_tr_ps",
          "aper_ps", "vdd_pp_mv")
AGREE_UI = 1e-3

_MODEL = re.compile(r"^logic: train model: (.*)$", re.M)
_BIT = re.compile(r"^logic: train (\S+): bit (\d+) skew (\S+) offset (\d+) code (\d+) flagged ([01])$", re.M)
_BIT_ANY = re.compile(r"^logic: train (\S+): bit .*$", re.M)
_MARGIN = re.compile(r"^logic: train (\S+): read_margin_ui = (\S+)$", re.M)
_TRACE = re.compile(r"^logic: trace (\S+): code (\d+) pass ([01]+)$", re.M)
_TRACE_ANY = re.compile(r"^logic: trace .*$", re.M)
_CASE = re.compile(r"^logic: case (\S+): (\d+) checks, (\d+) failed$", re.M)


class MarginError(ValueError):
    """The training's log or the model's parameters do not give a whole, consistent margin."""


def _number(text, what):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise MarginError(f"{what}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise MarginError(f"{what}: {text!r} is not finite")
    return value


def stated_values(text):
    """The model's stated values {name: value} from the log's 'logic: train model:' line (exactly one)."""
    lines = _MODEL.findall(text)
    if len(lines) != 1:
        raise MarginError(f"{len(lines)} 'logic: train model:' lines, not one")
    words = lines[0].split()
    if len(words) % 2:
        raise MarginError(f"garbled model line: {lines[0]!r}")
    values = {}
    for name, value in zip(words[::2], words[1::2]):
        if name in values:
            raise MarginError(f"model line: {name} twice")
        values[name] = _number(value, name)
    if missing := [name for name in STATED if name not in values]:
        raise MarginError(f"model line: no {', '.join(missing)}")
    if values["ui_ps"] <= 0 or values["a_mv"] <= 0:
        raise MarginError(f"model line: UI {values['ui_ps']} ps, swing {values['a_mv']} mV")
    return values


def trained_bits(text, case):
    """[(skew UI, offset, code, flagged)] for bits 0..n-1 of `case`, from its 'bit' lines."""
    bits = {}
    for name, line in ((m.group(1), m.group(0)) for m in _BIT_ANY.finditer(text)):
        if name != case:
            continue
        match = _BIT.match(line)
        if not match:
            raise MarginError(f"case {case}: garbled line {line!r}")
        bit = int(match.group(2))
        if bit in bits:
            raise MarginError(f"case {case}: bit {bit} twice")
        code = int(match.group(5))
        if not 0 <= code < CODES:
            raise MarginError(f"case {case}: bit {bit} at code {code}")
        bits[bit] = (_number(match.group(3), f"bit {bit} skew"), int(match.group(4)), code,
                     match.group(6) == "1")
    if not bits:
        raise MarginError(f"case {case}: no trained bits in the log")
    if sorted(bits) != list(range(len(bits))):
        raise MarginError(f"case {case}: bits {sorted(bits)}, not 0..{len(bits) - 1}")
    return [bits[bit] for bit in range(len(bits))]


def trace(text, case, nbits):
    """{code: [pass of bit 0, ..., bit nbits-1]} of case's step 3, every code 0..63 once."""
    codes = {}
    for line in _TRACE_ANY.findall(text):
        match = _TRACE.match(line)
        if not match:
            raise MarginError(f"garbled trace line {line!r}")
        if match.group(1) != case:
            continue
        code, word = int(match.group(2)), match.group(3)
        if code in codes:
            raise MarginError(f"case {case}: code {code} traced twice")
        if len(word) != nbits:
            raise MarginError(f"case {case}: code {code}: {len(word)} bits traced, not {nbits}")
        codes[code] = [word[nbits - 1 - bit] == "1" for bit in range(nbits)]   # printed bit 7 first
    if sorted(codes) != list(range(CODES)):
        raise MarginError(f"case {case}: traced codes {sorted(codes)[:4]}..., not 0..{CODES - 1} once each")
    return codes


def bench_margin(text, case):
    """The log's own read_margin_ui of case, or None when it printed none (no bit trained)."""
    found = [value for name, value in _MARGIN.findall(text) if name == case]
    if len(found) > 1:
        raise MarginError(f"case {case}: read_margin_ui printed {len(found)} times")
    return _number(found[0], f"case {case} read_margin_ui") if found else None


def case_checks(text, case):
    """(checks, failed) of case from its 'logic: case' line (exactly one)."""
    found = [(int(n), int(f)) for name, n, f in _CASE.findall(text) if name == case]
    if len(found) != 1:
        raise MarginError(f"case {case}: {len(found)} 'logic: case {case}: N checks, F failed' lines, not one")
    return found[0]


def model_tables(params):
    """(path_ps list, vdd_ps_per_mv list, slicer offset mV, slicer hysteresis mV) from read_parameters()."""
    try:
        path = [params["path_ps"][code] for code in range(CODES)]
        sens = [params["vdd_ps_per_mv"][code] for code in range(CODES)]
        offset, hyst = params["slicer_offset_mv"][0], params["slicer_hyst_mv"][0]
    except KeyError as missing:
        raise MarginError(f"the parameter file has no {missing}") from None
    return path, sens, offset, hyst


def closure_ui(code, sens, offset_mv, hyst_mv, stated):
    """m(code): the model's eye closure at a delay code, UI (see the module's header)."""
    s = stated
    delta = offset_mv * s["t_tr_ps"] / (2 * s["a_mv"])
    w = s["aper_ps"] / 2 + hyst_mv / 2 * s["t_tr_ps"] / (2 * s["a_mv"])
    return (abs(delta) + w + 3 * math.hypot(s["dqs_rj_ps"], s["dq_rj_ps"]) + s["dq_dj_ps"] / 2 +
            abs(sens[code]) * s["vdd_pp_mv"] / 2) / s["ui_ps"]


def bit_margins(bits, path, sens, offset_mv, hyst_mv, stated):
    """[(x, m, margin)] for each bit (skew, offset, code, flagged), in UI (see the module's header)."""
    ui = stated["ui_ps"]
    out = []
    for skew, off, code, flagged in bits:
        x = off + path[code] / ui - stated["pre_tog"] - skew
        m = closure_ui(code, sens, offset_mv, hyst_mv, stated)
        margin = min(x - m, 1 - m - x)
        out.append((x, m, min(margin, 0.0) if flagged else margin))
    return out


def case_margin(text, case, param_path):
    """Case's read margin from a training log and the model's parameter file.

    Returns {margin_ui, worst_bit, flagged, failed (the case's failed checks), bits: [(x, m, margin)],
    trace: {code: [pass]}, settings: [(skew, offset, code, flagged)]}.
    """
    try:
        params = read_parameters(param_path)
    except ModelError as error:
        raise MarginError(str(error)) from None
    path, sens, offset, hyst = model_tables(params)
    stated = stated_values(text)
    bits = trained_bits(text, case)
    per_bit = bit_margins(bits, path, sens, offset, hyst, stated)
    worst = min(range(len(bits)), key=lambda bit: per_bit[bit][2])
    own = bench_margin(text, case)
    _, failed = case_checks(text, case)
    trained = [per_bit[bit][2] for bit in range(len(bits)) if not bits[bit][3]]
    if failed == 0 and (own is None) != (not trained):
        raise MarginError(f"case {case}: the log's read_margin_ui is {own} with {len(trained)} bits trained")
    if failed == 0 and own is not None and abs(own - min(trained)) > AGREE_UI:
        raise MarginError(f"case {case}: the log's read_margin_ui {own:.4f} and this {min(trained):.4f} disagree")
    return {"margin_ui": per_bit[worst][2], "worst_bit": worst, "flagged": sum(bit[3] for bit in bits),
            "failed": failed, "bits": per_bit, "trace": trace(text, case, len(bits)), "settings": bits}
