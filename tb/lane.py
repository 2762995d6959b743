"""Bench `lane`: the bench models' checks, then PRBS7 written and read back through the lane.

First the checks of the bench-only models at the corner (bench/check_chan3.sp, check_pkg.sp,
check_dram.sp), whose figures are printed as chan_*, pkg_* and dram_*. Then the lane deck, made from
the template tb/lane.sp:

  write burst 1 (32 bits) at driver code 63 - C, the code update to C with oe and odt off (every one
  of the six code bits changes: DR-9), write burst 2 (128 bits) at code C, a write-to-read
  turnaround, and one read burst (128 bits) from the DRAM on the controller's ODT (PD code C).

Write bits are those that the DRAM captures on its received DQS at its pads (lofzq.dram.capture);
read bits are the two demuxes' words. Each burst is compared whole with what was sent, first and last
bit included, allowing only a whole-bit shift (lofzq.bits.compare), and the shift found is printed.
The write eye is that of the victim at the DRAM pad over burst 2, with the neighbours and the mult=13
aggressor switching; the energy is that of burst 2: the victim's write path (clock buffer, divider,
retimer, serializer, mux, pre-driver and driver from VDD, driver and termination from VDDQ) plus a
quarter of the write-DQS path (its clock buffer, two muxes, two delay lines and two drivers), per bit.

Blocks are the transistor blocks of spice/ unless LANE_TWINS names their behavioural twins
(tb/twins.sp): LANE_TWINS=all, or a list such as LANE_TWINS=predrv,drv_leg (a level above, drv or
dly_line, is then built from the real file with those children swapped). The default is none.

Until the ZQ loop and the logic exist, the codes are fixed: driver code C = 24 for pull-up and
pull-down (LANE_CODE), write-DQS delay code 11 and read-DQS delay code 8 (LANE_WDQS_CODE,
LANE_RDQS_CODE); the timing of the bench around the blocks (LANE_FRAME0_PS, LANE_WRITE_LATENCY_PS,
LANE_WDQS_EARLY_UI) is stated where it is set. LANE_PARTS=checks or lane
runs one part only (while designing).
"""

import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from lofzq import bits as bitcmp  # noqa: E402
from lofzq import channel, dram, edges, energy, eye, prbs, stimulus  # noqa: E402
from lofzq.run import RunError, run_deck, work_dir  # noqa: E402
from lofzq.waves import read_wrdata  # noqa: E402

UI = 125e-12            # s, 8 Gb/s
FRAME = 1e-9            # s, one 1 GHz period: 8 UI
T_CK0 = 125e-12         # s, the first rising edge of ck0 (bench/sources.sp clk4ph t0); slot u starts at T_CK0 + u UI
T2080 = 20e-12          # s, 20-80% edge of every bench source of the controller side
T2080_DRAM = 25e-12     # s, the DRAM's read driver
RSTB_RELEASE = 1.375e-9  # s, div2's reset released between two ck0 edges

# The lane's blocks; a level above is built from its children unless it is itself a twin.
BLOCKS = ["clkbuf", "div2", "retime8", "ser8to4", "mux4to1", "predrv", "drv_leg", "drv", "dqs_rx",
          "dly_cell", "dly_line", "slicer", "demux"]
LEVELS = {"drv": ["predrv", "drv_leg"], "dly_line": ["dly_cell"]}

# Bursts: (first word's 1 GHz frame, words). Frames count from the first rising edge of ck1g.
WRITES = [(3, 4), (10, 16)]
READ_BITS = 128
PRE_STATIC_W, POST_STATIC_W = 4, 2       # write DQS: static preamble and postamble, UI
PRE_STATIC_R, PRE_TOGGLE_R, POST_TOGGLE_R = 4, 2, 8   # read DQS from the DRAM, UI (stimulus.dram_read)
CHANNEL_DELAY = 257e-12   # s, pad to pad at 4 GHz (check_chan3: chan_delay_ps), for windows and gate timing


def env_number(name, default):
    text = os.environ.get(name, "").strip()
    if not text:
        return default
    try:
        return type(default)(text)
    except ValueError:
        raise RunError(f"{name}={text!r} is not a number") from None


def twins():
    """The set of blocks that run as twins (LANE_TWINS)."""
    text = os.environ.get("LANE_TWINS", "").strip()
    if text == "all":
        return set(BLOCKS)
    chosen = {name.strip() for name in text.split(",") if name.strip()}
    if unknown := chosen - set(BLOCKS):
        raise RunError(f"LANE_TWINS names no block of the lane: {', '.join(sorted(unknown))}")
    return chosen


def level_text(level, swapped):
    """spice/LEVEL.sp with the instances of the children in `swapped` pointed at their twins."""
    lines = (ROOT / "spice" / f"{level}.sp").read_text().replace("\n+", " ").splitlines()
    out = []
    for line in lines:
        if line[:1].lower() == "x":
            words = line.split()
            k = max(i for i, word in enumerate(words) if "=" not in word)
            if words[k] in swapped:
                words[k] += "_twin"
                line = " ".join(words)
        out.append(line)
    return "\n".join(out) + "\n"


def netlist_blocks(twinned):
    """Return ({block: subckt name}, include text) for the deck."""
    names = {block: f"{block}_twin" if block in twinned else block for block in BLOCKS}
    include = [".include tb/twins.sp"] if twinned else []
    for level, children in LEVELS.items():
        if level in twinned:
            continue
        swapped = set(children) & twinned
        if swapped:
            note = f"* spice/{level}.sp with {', '.join(sorted(swapped))} as twins\n"
            include.append(note + level_text(level, swapped))
        else:
            include.append(f".include spice/{level}.sp")
    return names, "\n".join(include)


def code_nodes(code):
    """Tie-offs of a 6-bit delay code c0..c5 (the code is fixed until the logic exists)."""
    if not 0 <= code <= 63:
        raise RunError(f"delay code {code} is outside 0..63")
    return " ".join("vdd_d" if (code >> k) & 1 else "vss_d" for k in range(6))


class Plan:
    """The run's timeline, patterns and source files (times in s)."""

    def __init__(self):
        self.code = env_number("LANE_CODE", 24)
        if not 0 <= self.code <= 63:
            raise RunError(f"LANE_CODE={self.code} is outside 0..63")
        self.code_first = 63 - self.code          # every bit differs from the code after the update
        # First rising edge of ck1g: div2 retimes rstb on the ck0 edge after its release (1.625 ns) and
        # ck1g rises on the next (2.125 ns), in spice/div2.sp and its twin alike; a divider that left reset
        # one period later would move every frame by 500 ps.
        self.frame0 = env_number("LANE_FRAME0_PS", 2125.0) * 1e-12
        # From the ck1g edge at which retime8 takes a word to its bit 0 at the mux output: ser8to4 takes
        # retime8's word from 250 ps after that edge and the mux sends bit 0 from 500 ps (spice/ser8to4.sp
        # and its twin alike).
        self.latency = env_number("LANE_WRITE_LATENCY_PS", 500.0) * 1e-12
        # Write DQS leaves the mux edge-aligned with DQ (DR-6) and its delay line centres it: 25 ps of
        # insertion + 11 x 3 ps + the output stage ~ 62 ps (the twin); a line whose insertion exceeds half
        # a UI centres on the next bit and the DQS pattern is sent LANE_WDQS_EARLY_UI earlier.
        self.wdqs_code = env_number("LANE_WDQS_CODE", 11)
        self.wdqs_early = env_number("LANE_WDQS_EARLY_UI", 0)
        # Read: dqs_rx + dly_line at code 8 ~ 62 ps after the DQS edge at the pad (the twins).
        self.rdqs_code = env_number("LANE_RDQS_CODE", 8)

        data = prbs.prbs7(sum(words for _, words in WRITES) * 8)
        self.writes, used = [], 0
        for frame, words in WRITES:
            n = words * 8
            start = self.slot_time(self.frame(frame) + self.latency)
            self.writes.append({"frame": frame, "words": words, "bits": data[used:used + n], "t0": start,
                                "t1": start + n * UI})
            used += n
        last = self.writes[-1]["t1"]
        self.odt_on = last + 1.5e-9
        dram_start = self.odt_on + 0.5e-9
        self.read_d0 = dram_start + (PRE_STATIC_R + PRE_TOGGLE_R) * UI
        self.read_bits = prbs.prbs7(READ_BITS, state=0x35)
        self.read_nb = [prbs.prbs7(READ_BITS, state=0x4A), prbs.prbs7(READ_BITS, state=0x13)]
        at_pad = self.read_d0 + CHANNEL_DELAY
        self.gate_open = at_pad - (PRE_TOGGLE_R + PRE_STATIC_R / 2) * UI
        self.gate_close = at_pad + (READ_BITS + POST_TOGGLE_R + 3) * UI
        self.t_end = self.gate_close + 1.0e-9

    def frame(self, k):
        return self.frame0 + k * FRAME

    @staticmethod
    def slot_time(t):
        """t rounded to the start of its UI slot at the mux output."""
        return T_CK0 + round((t - T_CK0) / UI) * UI

    def write_files(self, folder):
        t_end = self.t_end
        files = {}
        # the logic's 8-bit words: word k on frame k's ck1g edge, changing half a frame before it
        n_frames = int((t_end - self.frame0) / FRAME)
        words = np.zeros((n_frames, 8), dtype=int)
        for burst in self.writes:
            words[burst["frame"]:burst["frame"] + burst["words"]] = stimulus.word_columns(burst["bits"])
        change = np.array([self.frame(k) - FRAME / 2 for k in range(n_frames)])
        cols = [stimulus.steps(change, words[:, i], 0, T2080, t_end) for i in range(8)]
        files["words"] = self.file(folder, "words", cols)

        # write DQS at the mux: the serial slots of DQS_t; DQS_c is its complement while driven
        n_slots = int((t_end - T_CK0) / UI) + 8
        slot_t, slot_c = np.zeros(n_slots, dtype=int), np.zeros(n_slots, dtype=int)
        self.dqs_windows = []
        for burst in self.writes:
            s = round((burst["t0"] - T_CK0) / UI) - self.wdqs_early
            n = burst["bits"].size
            slot_t[s:s + n] = (np.arange(n) + 1) % 2          # 1, 0, 1, ...: rises at the start of slot s
            first, last = s - PRE_STATIC_W, s + n + POST_STATIC_W
            slot_c[first:last] = 1 - slot_t[first:last]
            self.dqs_windows.append((T_CK0 + first * UI, T_CK0 + last * UI))
        cols = []
        for pattern in (slot_t, slot_c):
            for i in range(4):
                cycles = pattern[i::4]                      # d_i carries slot 4c + i in mux cycle c
                times = T_CK0 + (4 * np.arange(cycles.size) + i) * UI - 250e-12
                keep = times > T2080
                cols.append(stimulus.steps(times[keep], cycles[keep], 0, T2080, t_end))
        files["dqs"] = self.file(folder, "dqs", cols)

        # controls: rstb, oe/odt of DQ (victim and neighbours), oe/odt of DQS, ld, the read gate and the
        # demux reset, and the aggressors' 1 GHz clock (ck1g of their lanes)
        dly = self.wdqs_code * 3e-12 + 30e-12
        oe_dq = self.windows([(b["t0"] - 2 * UI, b["t1"] + 2 * UI) for b in self.writes], t_end)
        oe_dqs = self.windows([(a + dly, b + dly) for a, b in self.dqs_windows], t_end)
        odt = self.windows([(self.odt_on, self.gate_close + 0.5e-9)], t_end)
        b1_end = self.writes[0]["t1"] + 2 * UI
        # ld: high around the first load (codes before burst 1) and from 1 ns before burst 1's oe falls to
        # 1 ns after it: the edges while oe is still high must not load (DR-9)
        ld = self.windows([(self.frame(1) - 0.3e-9, self.frame(1) + 0.4e-9), (b1_end - 1.0e-9, b1_end + 1.0e-9)], t_end)
        gate = self.windows([(self.gate_open, self.gate_close)], t_end)
        rst = (gate[0], 1 - gate[1])
        rstb = stimulus.steps([RSTB_RELEASE], [1], 0, T2080, t_end)
        ck1g = stimulus.clock_wave(FRAME, self.frame0, 0, 1, T2080, t_end)
        files["ctl"] = self.file(folder, "ctl", [rstb, oe_dq, odt, oe_dqs, odt, ld, gate, rst, ck1g])

        # codes: 63 - C from the start, C presented in the middle of burst 1 (loaded only after oe falls)
        t_new = (self.writes[0]["t0"] + self.writes[0]["t1"]) / 2
        cols = []
        for k in range(6):
            first, then = (self.code_first >> k) & 1, (self.code >> k) & 1
            cols.append(stimulus.steps([0.5e-9, t_new], [first, then], 0, T2080, t_end))
        files["codes"] = self.file(folder, "codes", cols + cols)

        # aggressor data at their drivers' inputs: own PRBS7 on the victim's slots while it writes
        cols = []
        for state in (0x21, 0x5C, 0x0F):
            levels = np.zeros(n_slots, dtype=int)
            for burst in self.writes:
                s, n = round((burst["t0"] - T_CK0) / UI), burst["bits"].size
                levels[s:s + n] = prbs.prbs7(n, state=state)
            cols.append(stimulus.steps(T_CK0 + np.arange(n_slots) * UI, levels, 0, T2080, t_end))
        files["aggr"] = self.file(folder, "aggr", cols)

        # the DRAM: reads the burst on the victim and its neighbours
        rows = [self.read_nb[0], self.read_bits, self.read_nb[1]]
        waves = stimulus.dram_read([(self.read_d0, rows)], UI, T2080_DRAM, t_end, PRE_STATIC_R,
                                   PRE_TOGGLE_R, POST_TOGGLE_R)
        t, v = stimulus.merge(waves)
        stimulus.write_pwl(folder / "dram.pwl", t, v)
        return files

    @staticmethod
    def windows(spans, t_end):
        times, levels = [], []
        for a, b in spans:
            times += [a, b]
            levels += [1, 0]
        return stimulus.steps(times, levels, 0, T2080, t_end)

    @staticmethod
    def file(folder, name, waves):
        t, v = stimulus.merge(waves)
        return stimulus.write_pwl(folder / f"{name}.pwl", t, v)


def sources_text(files):
    s = stimulus.filesource
    return "".join([
        s("words", [f"w{i}" for i in range(8)], files["words"], "{vdd}", 100, "vss_d"),
        s("dqs", [f"qt{i}" for i in range(4)] + [f"qc{i}" for i in range(4)], files["dqs"], "{vdd}", 100, "vss_d"),
        s("ctl", ["rstb", "oe_dq", "odt_dq", "oe_dqs", "odt_dqs", "ld", "gate", "rst", "ck1g_b"], files["ctl"],
          "{vdd}", 100, "vss_d"),
        s("codes", [f"pu{k}" for k in range(6)] + [f"pd{k}" for k in range(6)], files["codes"], "{vdd}", 100, "vss_d"),
        s("aggr", ["nb1_in", "nb3_in", "agg_in"], files["aggr"], "{vdd}", 100, "vss_d"),
    ])


# ---------------------------------------------------------------------------------------------------
def run_checks():
    """Run the bench models' check decks; return their figures and CPU seconds."""
    figures, cpu = {}, 0.0

    values, folder, cpu_s = run_deck("bench/check_chan3.sp", "check_chan3")
    cpu += cpu_s
    figures |= {k: v for k, v in values.items() if k.startswith("chan_")}
    ac = read_wrdata(folder / "chan_ac.txt", ["s21_re", "s21_im"])
    tran = read_wrdata(folder / "chan_tran.txt", ["v(src)", "v(f2)"])
    h = (ac["s21_re"] + 1j * ac["s21_im"]) / 2          # v(f2) / v(source)
    t, y = channel.pulse_response(ac["time"], h, tran["time"], tran["v(src)"])
    figures["chan_pulse_err_pct"] = channel.peak_error_pct(tran["time"], tran["v(f2)"], t, y)
    figures["chan_pulse_peak_v"] = float(np.max(tran["v(f2)"]))
    figures["chan_delay_ps"] = channel.phase_delay(ac["time"], h, 4e9) * 1e12

    folder = work_dir("check_pkg")
    bits7 = prbs.prbs7(127 * 4)
    stimulus.write_pwl(folder / "pkg_prbs.pwl", *pkg_wave(bits7))
    burst = np.tile(np.r_[np.ones(50, int), np.zeros(50, int)], 6)
    stimulus.write_pwl(folder / "pkg_burst.pwl", *pkg_wave(burst))
    values, folder, cpu_s = run_deck("bench/check_pkg.sp", "check_pkg")
    cpu += cpu_s
    figures |= {k: v for k, v in values.items() if k.startswith("pkg_")}

    folder = work_dir("check_dram")
    sent = write_dram_check_files(folder)
    values, folder, cpu_s = run_deck("bench/check_dram.sp", "check_dram")
    cpu += cpu_s
    figures |= measure_dram_check(folder, values, sent)
    return figures, cpu


def pkg_wave(pattern):
    t, v = stimulus.bits_wave(pattern, UI, 0.2e-9, 0, 1, T2080, 0.2e-9 + (pattern.size + 4) * UI)
    return t, [v]


def write_dram_check_files(folder):
    """ctl.pwl (the controller's write DQ and DQS, in VDDQ) and dram.pwl (one read) for check_dram."""
    t_end = 14e-9
    sent = prbs.prbs7(16, state=0x2B)
    waves = {"dq": ([], []), "t": ([], []), "c": ([], [])}
    for start, offset in ((1.0e-9, UI / 2), (5.0e-9, 1.5 * UI)):   # DQS centred, then one UI late
        edge = start + offset + UI * np.arange(16)
        toggle = (np.arange(16) + 1) % 2                       # DQS_t rises at the first edge
        add(waves["dq"], list(start + UI * np.arange(17)), list(sent) + [0])
        add(waves["t"], list(edge), list(toggle))
        # DQS_c: high from a 2 UI static preamble, the complement while toggling, 0 after a 2 UI postamble
        add(waves["c"], [edge[0] - 2 * UI, *edge, edge[-1] + 3 * UI], [1, *(1 - toggle), 0])
    dq, dqs_t, dqs_c = (stimulus.steps(*waves[k], 0, T2080, t_end) for k in ("dq", "t", "c"))
    t, cols = stimulus.merge([dq, dqs_t, dqs_c])
    stimulus.write_pwl(folder / "ctl.pwl", t, cols)
    rows = [prbs.prbs7(16, state=0x11), sent, prbs.prbs7(16, state=0x66)]
    waves = stimulus.dram_read([(9.0e-9 + (PRE_STATIC_R + PRE_TOGGLE_R) * UI, rows)], UI, T2080_DRAM, t_end,
                               PRE_STATIC_R, PRE_TOGGLE_R, POST_TOGGLE_R)
    t, cols = stimulus.merge(waves)
    stimulus.write_pwl(folder / "dram.pwl", t, cols)
    return sent


def add(wave, times, levels):
    wave[0].extend(times)
    wave[1].extend(levels)


def measure_dram_check(folder, values, sent):
    w = read_wrdata(folder / "dram.txt", ["v(dq2)", "v(dqs_t)", "v(dqs_c)", "v(c2)"])
    vddq = values["check_vddq"]
    time = w["time"]
    figures = {}
    for name, a, b in (("centred", 0.5e-9, 4.0e-9), ("late", 4.5e-9, 8.0e-9)):
        on = (time >= a) & (time <= b)
        got = dram.capture(time[on], w["v(dq2)"][on], w["v(dqs_t)"][on], w["v(dqs_c)"][on], vddq / 4)
        result = bitcmp.compare(sent, got, max_shift=2)
        figures[f"dram_capture_bits_{name}"] = result.bits
        figures[f"dram_capture_errors_{name}"] = result.errors
        figures[f"dram_capture_shift_{name}"] = result.shift
    # ODT: the pad divides the 40 ohm source's VDDQ
    high = (time > 1.0e-9) & (time < 3.0e-9) & (w["v(c2)"] > 0.99 * vddq)
    v_pad = float(np.median(w["v(dq2)"][high]))
    figures["dram_odt_ohm"] = 40 * v_pad / (vddq - v_pad)
    # read: 20-80% edge of DQ at the controller's 40 ohm, DQS edges before bit 0 and after the last bit
    d0 = 9.0e-9 + (PRE_STATIC_R + PRE_TOGGLE_R) * UI
    on = time > 8.5e-9
    t, dq = time[on], w["v(dq2)"][on]
    high_level = vddq / 2
    r20 = edges.crossings(t, dq, 0.2 * high_level, +1)
    r80 = edges.crossings(t, dq, 0.8 * high_level, +1)
    figures["dram_read_edge_ps"] = float(np.median(r80[:len(r20)] - r20[:len(r80)])) * 1e12
    st = dram.strobes(t, w["v(dqs_t)"][on], w["v(dqs_c)"][on])
    figures["dram_read_pre_edges"] = int(np.count_nonzero(st < d0 - UI / 4))
    figures["dram_read_post_edges"] = int(np.count_nonzero(st > d0 + 16 * UI - UI / 4))
    mid = edges.crossings(t, dq, high_level / 2, 0)
    near = st[np.argmin(np.abs(st[None, :] - mid[:, None]), axis=1)]
    figures["dram_read_skew_ps"] = float(np.max(np.abs(mid - near))) * 1e12
    return figures


# ---------------------------------------------------------------------------------------------------
def run_lane():
    twinned = twins()
    names, include = netlist_blocks(twinned)
    plan = Plan()
    folder = work_dir("lane")
    files = plan.write_files(folder)
    text = (ROOT / "tb" / "lane.sp").read_text()
    fill = {"includes": include, "sources": sources_text(files), "wcode": code_nodes(plan.wdqs_code),
            "rcode": code_nodes(plan.rdqs_code), "tstop": f"{plan.t_end * 1e9:.3f}n",
            "tmax": os.environ.get("LANE_TMAX", "0.5p")}
    fill |= names
    text = re.sub(r"@(\w+)@", lambda m: fill[m.group(1)], text)
    (folder / "lane.sp").write_text(text)
    values, folder, cpu_s = run_deck(None, "lane", text=text, minutes=80)
    return measure_lane(folder, values, plan), cpu_s


def measure_lane(folder, values, plan):
    vdd, vddq = values["lane_vdd"], values["lane_vddq"]
    w = read_wrdata(folder / "lane.txt", ["v(dq_far)", "v(dqst_far)", "v(dqsc_far)", "i_vic_vdd", "i_vic_vddq",
                                          "i_dqs_vdd", "i_dqs_vddq", "v(a_ckd)", "v(b_ckd)"])
    time = w["time"]
    fig = {}
    # write: what the DRAM captured on its DQS, burst by burst
    write_bits = write_errors = 0
    for k, (burst, (a, b)) in enumerate(zip(plan.writes, plan.dqs_windows), start=1):
        on = (time > a) & (time < b + CHANNEL_DELAY + 0.5e-9)
        got = dram.capture(time[on], w["v(dq_far)"][on], w["v(dqst_far)"][on], w["v(dqsc_far)"][on], vddq / 4)
        result = bitcmp.compare(burst["bits"], got)
        write_bits += result.bits
        write_errors += result.errors
        fig[f"write{k}_shift"] = result.shift
    # read: the two demuxes' words, taken 0.4 ns after each ckd rise while the gate is open
    words = []
    for side in "ab":
        rises = edges.crossings(time, w[f"v({side}_ckd)"], vdd / 2, +1, need=0)
        rises = rises[(rises > plan.gate_open) & (rises < plan.gate_close)]
        cols = [bitcmp.sample(time, w[f"v({side}{k})"], rises + 0.4e-9, vdd / 2) for k in range(4)]
        words.append(np.array(cols).T)
    n = min(len(words[0]), len(words[1]))
    if n == 0:
        raise RunError("the demuxes delivered no word during the read")
    received = np.stack([words[0][:n], words[1][:n]], axis=2).reshape(-1)   # a0 b0 a1 b1 ... per word
    result = bitcmp.compare(plan.read_bits, received)
    fig["read_shift"] = result.shift
    fig |= {"write_bits": write_bits, "write_errors": write_errors, "read_bits": result.bits,
            "read_errors": result.errors}
    fig["bits"] = write_bits + result.bits
    fig["bit_errors"] = write_errors + result.errors
    # write eye of the victim at the DRAM pad over burst 2
    burst = plan.writes[-1]
    height, width = victim_eye(time, w["v(dq_far)"], burst, vddq / 4)
    fig["eye_height_mv"], fig["eye_width_ui"] = height * 1e3, width
    # energy of burst 2: the victim's write path and a quarter of the write-DQS path
    t0, t1 = burst["t0"], burst["t1"]
    e_vic = energy.energy(time, [(vdd, w["i_vic_vdd"]), (vddq, w["i_vic_vddq"])], t0, t1)
    e_dqs = energy.energy(time, [(vdd, w["i_dqs_vdd"]), (vddq, w["i_dqs_vddq"])], t0, t1)
    fig["energy_pj_bit"] = energy.per_bit(e_vic + e_dqs / 4, burst["bits"].size) * 1e12
    fig["energy_victim_pj_bit"] = energy.per_bit(e_vic, burst["bits"].size) * 1e12
    fig["energy_dqs_pj_bit"] = energy.per_bit(e_dqs / 4, burst["bits"].size) * 1e12
    return fig


def victim_eye(time, wave, burst, threshold):
    """Eye (height V, width UI) of a burst at the DRAM pad, its bit grid found from the wave's crossings."""
    expect = burst["t0"] + CHANNEL_DELAY
    on = (time > expect - 2 * UI) & (time < burst["t1"] + CHANNEL_DELAY + 2 * UI)
    cross = edges.crossings(time[on], wave[on], threshold)
    phase = np.angle(np.mean(np.exp(2j * np.pi * (cross - expect) / UI))) / (2 * np.pi) * UI
    best = None
    for shift in range(-2, 3):
        t0 = expect + phase + shift * UI
        result = eye.eye(time, wave, UI, t0, burst["bits"], threshold)
        if best is None or result.height_v > best.height_v:
            best = result
    return best.height_v, best.width_ui


def main():
    parts = os.environ.get("LANE_PARTS", "checks,lane").split(",")
    if unknown := set(parts) - {"checks", "lane"}:
        raise RunError(f"LANE_PARTS names no part: {', '.join(sorted(unknown))}")
    figures = {}
    if "checks" in parts:
        checks, cpu = run_checks()
        figures |= checks
        figures["checks_cpu_s"] = cpu
    if "lane" in parts:
        lane, cpu = run_lane()
        figures |= lane
        figures["lane_cpu_s"] = cpu
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (RunError, edges.MeasureError, OSError) as error:
        print(f"lane bench failed: {error}", file=sys.stderr)
        sys.exit(1)
