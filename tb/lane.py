"""Bench `lane`: the bench models' checks, the lane's codes from its logic on the models at the corner, then
PRBS7 written and read back through the transistor lane, three runs of tb/lane.sp each holding what its
sequence drives. LANE_PARTS picks parts, LANE_WORKERS runs side by side, LANE_TWINS twins (bring-up only).
"""

import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from lofzq import bits as bitcmp  # noqa: E402
from lofzq import capture, clock_tree  # noqa: E402
from lofzq import bounce, centring, channel, dram, edges, energy, eye, last_word, prbs, stimulus, wr_model  # noqa: E402
from lofzq.run import RunError, run_deck, work_dir  # noqa: E402
from lofzq.waves import WaveError, read_wrdata  # noqa: E402

sys.path.insert(0, str(ROOT / "tb"))
import lane_codes  # noqa: E402

UI = 125e-12            # s, 8 Gb/s
FRAME = 1e-9            # s, one 1 GHz period: 8 UI
T_CK0 = 125e-12         # s, the first rising edge of ck0 (bench/sources.sp clk4ph t0); slot u starts at T_CK0 + u UI
T2080 = 20e-12          # s, 20-80% edge of every bench source of the controller side
T2080_DRAM = 25e-12     # s, the DRAM's read driver
RSTB_RELEASE = 0.375e-9  # s, div2's reset released between two ck0 edges (0.125 and 0.625 ns)

# The lane's blocks; a level above is built from its children unless it is itself a twin.
BLOCKS = ["clkbuf", "div2", "retime8", "ser8to4", "mux4to1", "codereg", "predrv", "drv_leg", "drv", "dqs_rx",
          "dly_cell", "dly_line", "slicer", "demux"]
LEVELS = {"drv": ["predrv", "drv_leg"], "dly_line": ["dly_cell"]}

# The lane deck is played three times, each run a sequence of its own and only the sections of tb/lane.sp
# that the sequence drives (one ngspice thread each, LANE_WORKERS at a time). Write bursts are (start,
# words, code): start is the first word's 1 GHz frame, counted from ck1g's first rising edge, where the
# serializer is in the run, else the mux slot of the first bit (its inputs then come from the bench's
# sources, as the write DQS pattern does). The logic launches a word on the ck1g edge before the one that
# captures it, so a serializer run's first burst is at frame 1 or later. Code 'zq' is the driver codes
# (pull-up, pull-down); a number is that code on both sides. Without codereg the code bus is tied to the
# rails at the run's codes.
#   codes: burst 1 at code 31, the update 31 -> 32 with oe and odt off (all six bits change: DR-9), burst 2;
#   eye:   one burst of 128 bits, whose eye, VDD bounce and energy are measured;
#   read:  a burst from the mux, the write-to-read turnaround (DR-8), and two reads back to back.
RUNS = {
    "codes": {"sections": {"codereg", "serializer"}, "writes": [(1, 3, 31), (6, 3, 32)], "reads": 0,
              "state": 0x7F},
    "eye": {"sections": {"serializer"}, "writes": [(1, 16, "zq")], "reads": 0, "state": 0x2D},
    "read": {"sections": {"read"}, "writes": [(12, 2, "zq")], "reads": 2, "state": 0x51},
}
SECTIONS = {"codereg", "serializer", "read"}
EYE_RUN = "eye"
# A read is the burst that the training ran on (tb/lane_codes.py), with its pre- and postamble; with the
# 192 bits written, two reads make 256 bits: the rows ask for 254.
READ_BITS = lane_codes.BURST_BITS
PRE_STATIC_R, PRE_TOGGLE_R = lane_codes.PRE_STATIC, lane_codes.PRE_TOGGLE
POST_TOGGLE_R, POST_STATIC_R = lane_codes.POST_TOGGLE, lane_codes.POST_STATIC
READ_STATES = [(0x4A, 0x35, 0x13), (0x6E, 0x27, 0x59)]   # PRBS7 of each read on dq1, dq2 (victim), dq3
READ_GAP = 2              # UI of released lines at least between the two reads
PRE_STATIC_W, POST_STATIC_W = 4, 2       # write DQS: static preamble and postamble, UI
# Largest time step. Against 1.5 ps, 2.5 ps moved the clock edges of the first 1.5 ns at tt by at most
# 0.34 ps and cut the time points from 1101 to 725; LANE_TMAX overrides it.
TMAX = "2.5p"
RETRY_TMAX = "2p"        # the largest step of a run played again after 'Timestep too small' (play)
# ngspice cuts trtol from 7 to 1 in a deck that holds an XSPICE device ("Reducing trtol to 1 for xspice 'A'
# devices"). The lane's only ones are its filesources, PWL players without a state of their own, so these
# runs set ngspice's default back: at tt the eye run's Newton iterations fell from 47843 to 33154 (2632
# steps rejected to 2), the DRAM pad's edges moved by at most 0.3 ps, DQS's by 0.8 ps, the eye by 0.4 mV.
XTRTOL = {"codes": 7, "eye": 7}
LANE_NICE = 5            # niceness of the lane and its runs (main)
CHANNEL_DELAY = 257e-12   # s, pad to pad at 4 GHz (check_chan3: chan_delay_ps), for windows and gate timing
CLOCK_PERIOD = 4 * UI     # s, the 2 GHz phases
WORD_NODES = [f"v(w{i})" for i in range(8)]   # the words at retime8's inputs, at the far end of their bus
LEAF_TSTOP = 1.6e-9       # s, three clock periods after the first edge (tb/lane_leaf.sp)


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


def code_nodes(code, high="vdd_d", low="vss_d"):
    """Tie-offs of a 6-bit code c0..c5 to the rails `high` and `low` (static: chosen before the run)."""
    if not 0 <= code <= 63:
        raise RunError(f"code {code} is outside 0..63")
    return " ".join(high if (code >> k) & 1 else low for k in range(6))


class Plan:
    """A run's timeline, patterns and source files (times in s).

    codes: {'pu', 'pd'} the driver codes of the bursts marked 'zq' and of the read's ODT; {'wdqs',
    'wdqs_late', 'wdqs_delay'} the write-DQS delay code, the UIs by which its pattern leads its data and
    the line's delay; {'rdqs', 'read_offset', 'gate_open_ui', 'gate_close_ui'} the read-DQS code, D0's
    place in the demuxes' stream after the gate opens, and the gate stream's UIs from the read command
    (tb/lane_codes.py: plan_codes).
    """

    def __init__(self, codes, spec):
        for key in ("pu", "pd", "wdqs", "rdqs"):
            if not 0 <= codes[key] <= 63:
                raise RunError(f"the {key} code {codes[key]} is outside 0..63")
        self.codes = codes
        self.sections = spec["sections"]
        if unknown := self.sections - SECTIONS:
            raise RunError(f"a run names no section of tb/lane.sp: {', '.join(sorted(unknown))}")
        self.serializer = "serializer" in self.sections
        # First rising edge of ck1g: div2 retimes rstb on the ck0 edge after its release (0.625 ns) and
        # ck1g rises on the next (1.125 ns), in spice/div2.sp and its twin alike.
        self.frame0 = env_number("LANE_FRAME0_PS", 1125.0) * 1e-12
        # From the ck1g edge at which retime8 takes a word to its bit 0 at the mux output: ser8to4 takes
        # retime8's word from 250 ps after that edge and the mux sends bit 0 from 500 ps.
        self.latency = env_number("LANE_WRITE_LATENCY_PS", 500.0) * 1e-12

        writes = spec["writes"]
        if self.serializer and min(start for start, _, _ in writes) < 1:
            raise RunError("the logic launches a word on the ck1g edge before the one that captures it: a "
                           "serializer run's first burst must be at frame 1 or later")
        data = prbs.prbs7(sum(words for _, words, _ in writes) * 8, state=spec["state"])
        self.writes, used = [], 0
        for start, words, _ in writes:
            n = words * 8
            t0 = self.slot_time(self.frame(start) + self.latency) if self.serializer else T_CK0 + start * UI
            self.writes.append({"frame": start, "words": words, "bits": data[used:used + n], "t0": t0,
                                "t1": t0 + n * UI})
            used += n
        self.burst_codes = [(codes["pu"], codes["pd"]) if code == "zq" else (code, code) for _, _, code in writes]
        if len(set(self.burst_codes)) > 1 and "codereg" not in self.sections:
            raise RunError("a run whose bursts change the driver codes needs codereg")
        last = self.writes[-1]["t1"]
        self.reads = []
        if not spec["reads"]:
            # the run ends once the DRAM has taken the last bit (channel, DQS postamble and its delay line):
            # at tt its last strobe edge reaches the DRAM 0.24 ns after the last bit leaves the mux, 0.5 ns
            # before the end
            self.t_end = last + CHANNEL_DELAY + self.codes["wdqs_delay"] + 0.3e-9
            return
        if "read" not in self.sections:
            raise RunError("a run with reads needs the read section")
        self.odt_on = last + 1.0e-9                   # oe fell 2 UI after the last bit
        # read commands on 1 GHz frame edges: the first whose read starts 0.5 ns after the ODT is on
        k = int(np.ceil((self.odt_on + 0.5e-9 - lane_codes.dram_start(0.0) - self.frame0) / FRAME))
        length = (PRE_STATIC_R + PRE_TOGGLE_R + READ_BITS + POST_TOGGLE_R + POST_STATIC_R + READ_GAP) * UI
        for n in range(spec["reads"]):
            rows = [prbs.prbs7(READ_BITS, state=s) for s in READ_STATES[n]]
            self.reads.append(self.read_window(self.frame(k), rows))
            k += int(np.ceil(length / FRAME))
        release = self.reads[-1]["d0"] + (READ_BITS + POST_TOGGLE_R + POST_STATIC_R) * UI + CHANNEL_DELAY
        # the gate's close reaches the demuxes one read path later (tb/lane.sp: gate_d)
        self.t_end = max(self.reads[-1]["close"] + codes["rdqs_delay"], release) + 0.7e-9

    def read_window(self, t_cmd, rows):
        """One read for the command at frame edge t_cmd: bit 0 at the DRAM, the gate's slots and D0's
        offset in the demuxes' stream, as the logic trained them."""
        slot = [round((lane_codes.gate_slot(t_cmd, self.codes[key]) - T_CK0) / UI)
                for key in ("gate_open_ui", "gate_close_ui")]
        if not 0 < slot[0] < slot[1]:
            raise RunError(f"the gate opens at UI {self.codes['gate_open_ui']} and closes at "
                           f"{self.codes['gate_close_ui']}")
        return {"d0": lane_codes.first_bit(t_cmd), "rows": rows, "bits": rows[1], "offset": self.codes["read_offset"],
                "open_slot": slot[0], "close_slot": slot[1], "open": T_CK0 + slot[0] * UI,
                "close": T_CK0 + slot[1] * UI}

    def frame(self, k):
        return self.frame0 + k * FRAME

    @staticmethod
    def slot_time(t):
        """t rounded to the start of its UI slot at the mux output."""
        return T_CK0 + round((t - T_CK0) / UI) * UI

    def write_files(self, folder):
        """Write the run's source files; return {name: (path, nodes)}."""
        t_end = self.t_end
        n_slots = int((t_end - T_CK0) / UI) + 8
        files = {}
        if self.serializer:
            # the logic's 8-bit words: word k is launched on frame k - 1's ck1g edge and captured by retime8
            # on frame k's, so it reaches the launch flops half a frame before frame k - 1. Word 0 is the
            # flops' reset state.
            n_frames = int((t_end - self.frame0) / FRAME)
            words = np.zeros((n_frames, 8), dtype=int)
            for burst in self.writes:
                words[burst["frame"]:burst["frame"] + burst["words"]] = stimulus.word_columns(burst["bits"])
            change = np.array([self.frame(k - 1) - FRAME / 2 for k in range(1, n_frames)])
            cols = [stimulus.steps(change, words[1:, i], 0, T2080, t_end) for i in range(8)]
            files["words"] = (self.file(folder, "words", cols), [f"ws{i}" for i in range(8)])
        else:
            # the victim's bits at its mux, as the write DQS pattern below
            slots = np.zeros(n_slots, dtype=int)
            for burst in self.writes:
                s = round((burst["t0"] - T_CK0) / UI)
                slots[s:s + burst["bits"].size] = burst["bits"]
            files["mux"] = (self.file(folder, "mux", self.mux_inputs(slots, t_end)), [f"s{i}" for i in range(4)])

        # write DQS at the mux: the serial slots of DQS_t; DQS_c is its complement while driven. The
        # pattern leaves wdqs_late bits ahead of its data, so that the delay line puts each edge in the
        # middle of its own bit.
        slot_t, slot_c = np.zeros(n_slots, dtype=int), np.zeros(n_slots, dtype=int)
        self.dqs_windows = []
        for burst in self.writes:
            s = round((burst["t0"] - T_CK0) / UI) - self.codes["wdqs_late"]
            n = burst["bits"].size
            slot_t[s:s + n] = (np.arange(n) + 1) % 2          # 1, 0, 1, ...: rises at the start of slot s
            first, last = s - PRE_STATIC_W, s + n + POST_STATIC_W
            if first < 2:
                raise RunError(f"a burst at slot {s} leaves its DQS preamble no room after power-up")
            slot_c[first:last] = 1 - slot_t[first:last]
            self.dqs_windows.append((T_CK0 + first * UI, T_CK0 + last * UI))
        cols = self.mux_inputs(slot_t, t_end) + self.mux_inputs(slot_c, t_end)
        files["dqs"] = (self.file(folder, "dqs", cols), [f"qt{i}" for i in range(4)] + [f"qc{i}" for i in range(4)])

        # controls
        dly = self.codes["wdqs_delay"]
        ctl = {"oe_dq": self.windows([(b["t0"] - 2 * UI, b["t1"] + 2 * UI) for b in self.writes], t_end),
               "oe_dqs": self.windows([(a + dly, b + dly) for a, b in self.dqs_windows], t_end)}
        odt = self.windows([(self.odt_on, self.reads[-1]["close"] + 0.3e-9)] if self.reads else [], t_end)
        ctl |= {"odt_dq": odt, "odt_dqs": odt}
        if self.serializer:
            ctl["rstb_s"] = stimulus.steps([RSTB_RELEASE], [1], 0, T2080, t_end)
        if "codereg" in self.sections:
            # ld: high around the first load (the first burst's code, on the first ck1g edge) and, after each
            # burst but the last, from 1 ns before its oe falls to 1 ns after: the ck1g edge while oe is
            # still high must not load (DR-9), the next one loads, and oe stays low for the cycle after it.
            # ck1g_b: the byte's 1 GHz clock, the bench's stand-in for it.
            ends = [b["t1"] + 2 * UI for b in self.writes[:-1]]
            ctl["ld"] = self.windows([(self.frame(0) - 0.3e-9, self.frame(0) + 0.4e-9)]
                                     + [(e - 1.0e-9, e + 1.0e-9) for e in ends], t_end)
            ctl["ck1g_b"] = stimulus.clock_wave(FRAME, self.frame0, 0, 1, T2080, t_end)
        files["ctl"] = (self.file(folder, "ctl", list(ctl.values())), list(ctl))

        if "codereg" in self.sections:
            # codes: 31 from the start; each burst's successor presented in the middle of the burst before
            # it (loaded only after that burst's oe falls)
            change = [0.5e-9] + [(b["t0"] + b["t1"]) / 2 for b in self.writes[:-1]]
            cols = []
            for side in (0, 1):                                  # pull-up codes, then pull-down codes
                for k in range(6):
                    levels = [(codes[side] >> k) & 1 for codes in self.burst_codes]
                    cols.append(stimulus.steps(change, levels, 0, T2080, t_end))
            files["codes"] = (self.file(folder, "codes", cols),
                              [f"pu{k}" for k in range(6)] + [f"pd{k}" for k in range(6)])

        # aggressor data at their drivers' inputs: own PRBS7 on the victim's slots while it writes
        cols = []
        for state in (0x21, 0x5C, 0x0F):
            levels = np.zeros(n_slots, dtype=int)
            for burst in self.writes:
                s, n = round((burst["t0"] - T_CK0) / UI), burst["bits"].size
                levels[s:s + n] = prbs.prbs7(n, state=state)
            cols.append(stimulus.steps(T_CK0 + np.arange(n_slots) * UI, levels, 0, T2080, t_end))
        files["aggr"] = (self.file(folder, "aggr", cols), ["nb1_in", "nb3_in", "agg_in"])

        if self.reads:
            # the read gate stream at its mux: high on the slots from each read's opening to its closing
            gate = np.zeros(n_slots, dtype=int)
            for read in self.reads:
                gate[read["open_slot"]:read["close_slot"]] = 1
            files["gate"] = (self.file(folder, "gate", self.mux_inputs(gate, t_end)), [f"g{i}" for i in range(4)])

        # the DRAM: the reads on the victim and its neighbours (else its ODT only)
        if self.reads:
            waves = stimulus.dram_read([(r["d0"], r["rows"]) for r in self.reads], UI, T2080_DRAM, t_end,
                                       PRE_STATIC_R, PRE_TOGGLE_R, POST_TOGGLE_R, POST_STATIC_R)
        else:
            waves = [stimulus.steps([], [], 0, T2080_DRAM, t_end) for _ in range(5)]
        t, v = stimulus.merge(waves)
        stimulus.write_pwl(folder / "dram.pwl", t, v)
        return files

    @staticmethod
    def mux_inputs(slots, t_end):
        """The four inputs of a mux4to1 that sends slots[u] in slot u: d_i carries slot 4c + i in mux
        cycle c and changes 250 ps ahead of its window."""
        cols = []
        for i in range(4):
            cycles = slots[i::4]
            times = T_CK0 + (4 * np.arange(cycles.size) + i) * UI - 250e-12
            keep = times > T2080
            cols.append(stimulus.steps(times[keep], cycles[keep], 0, T2080, t_end))
        return cols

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
    return "".join(stimulus.filesource(name, nodes, path, "{vdd}", 100, "vss_d")
                   for name, (path, nodes) in files.items())


def template(name, keep, fill, known=SECTIONS):
    """tb/NAME with the sections in `keep` (deck_sections) and its @fields@ filled in from `fill`."""
    text = deck_sections((ROOT / "tb" / name).read_text(), keep, known)
    return re.sub(r"@(\w+)@", lambda m: fill[m.group(1)], text)


def deck_sections(text, keep, known=SECTIONS):
    """The template with the lines between @if NAME@ and @endif@ kept for NAME in `keep`, dropped else."""
    out, on, inside = [], True, False
    for line in text.splitlines():
        if m := re.fullmatch(r"@if (\w+)@", line.strip()):
            if m.group(1) not in known or inside:
                raise RunError(f"the deck template: unknown or nested section {line.strip()}")
            on, inside = m.group(1) in keep, True
            continue
        if line.strip() == "@endif@":
            on, inside = True, False
            continue
        if on:
            out.append(line)
    return "\n".join(out) + "\n"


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
                               PRE_STATIC_R, PRE_TOGGLE_R, POST_TOGGLE_R, POST_STATIC_R)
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
    # static preamble and postamble: DQS_c driven high with no strobe edge; the last edge (DQS_t falling)
    # opens the toggling postamble's last UI
    c_rise = edges.crossings(t, w["v(dqs_c)"][on], high_level / 2, +1)[0]
    c_fall = edges.crossings(t, w["v(dqs_c)"][on], high_level / 2, -1)[-1]
    figures["dram_read_pre_static_ui"] = (st[0] - c_rise) / UI
    figures["dram_read_post_static_ui"] = (c_fall - st[-1]) / UI - 1
    mid = edges.crossings(t, dq, high_level / 2, 0)
    near = st[np.argmin(np.abs(st[None, :] - mid[:, None]), axis=1)]
    figures["dram_read_skew_ps"] = float(np.max(np.abs(mid - near))) * 1e12
    return figures


# ---------------------------------------------------------------------------------------------------
DELAY_CODES = [0, 21, 42, 63]   # the write table's grid; between them the line is linear (thermometer)
READ_CODE = 0                   # the read chain's code: its table is the write table moved to this point
# The read in the delays deck: both lines idle (ODT) until READ_T0 (far end), the static preamble, then
# READ_TOGGLES toggles and READ_EDGES data edges with the strobe. The gate opens in the middle of the static
# preamble at the pads, as in the lane. Six toggles: the table wants the delay of a running strobe, and the
# edges that dqs_rx swallows are a figure. VDD then steps by VDD_STEP (ideal source) in the middle of data
# bit VDD_STEP_EDGE at the pads: the data edges READ_SKIP to BEFORE_STEP give the delay, those from
# AFTER_STEP on its change with VDD (the clocks of the edges between are on their way through the path).
# The write lines run alone, two pulses before their own VDD step and two after: they would idle through
# most of the read, and they are half the FinFETs of a deck holding both.
READ_T0, READ_TOGGLES, READ_EDGES, READ_SKIP = 0.3e-9, 6, 18, 2
BEFORE_STEP, VDD_STEP_EDGE, AFTER_STEP = 6, 9, 12
VDD_STEP = 0.02           # V
WRITE_LONGEST = 0.75e-9   # s, beyond the write line's delay at code 63 at every corner (567 ps at ss_wire2)
# Largest step of both runs. Against 0.5 ps, 1 ps moved the table at tt by at most 0.21 ps (1.5 ps by
# 0.55 ps, 2.5 ps by 1.6 ps) for half the CPU; LANE_DELAYS_TMAX overrides it.
DELAYS_TMAX = "1p"


def run_delays(names, include, odt):
    """Measure the write-DQS path at DELAY_CODES and the read-DQS path at READ_CODE; return (table, cpu_s).

    odt: {'pu', 'pd'}, the driver codes whose ODT (PD legs) terminates the read at the controller's pads.
    table: {'codes', 'write', 'read_even', 'read_odd', 'read_vdd_ps_per_mv', 'read_lost'}, delays in s per
    code. The write delay runs from the line's input to its output. The read delay runs from the crossing of
    VDDQ/4 at the slicers' input (the DQ driver's output) to the even and odd read clocks, the DQS and DQ sent
    edge-aligned by the bench DRAM through the lane's channels (tb/lane_delays.sp). Its table is its delay at
    READ_CODE plus the write line's change from READ_CODE to each code (the switched loads are inside the
    line, so the step does not depend on the load to first order); its change with VDD likewise (ps/mV, the
    mean of both clocks).
    """
    (write, write_slope), write_cpu = run_write_delays(names, include)
    (even, odd, read_slope, lost), read_cpu = run_read_delays(names, include, odt)
    step = write - np.interp(READ_CODE, DELAY_CODES, write)
    slope = read_slope + write_slope - np.interp(READ_CODE, DELAY_CODES, write_slope)
    table = {"codes": list(DELAY_CODES), "write": list(write), "read_even": list(even + step),
             "read_odd": list(odd + step), "read_vdd_ps_per_mv": list(slope * 1e12), "read_lost": lost}
    return table, write_cpu + read_cpu


def delays_deck(section, fill, folder):
    """Play the section of tb/lane_delays.sp with its fields filled in: (values, folder, cpu_s)."""
    fill = fill | {"tmax": os.environ.get("LANE_DELAYS_TMAX", DELAYS_TMAX)}
    text = template("lane_delays.sp", {section}, fill, {"write", "read"})
    values, folder, cpu_s = run_deck(None, folder, text=text, minutes=60)
    for key in ("delays_vdd", "delays_vddq"):
        if key not in values:
            raise RunError(f"{folder}/run.log: the deck printed no {key}")
    return values, folder, cpu_s


def run_write_delays(names, include):
    """The write lines at DELAY_CODES, each on a driver: (delays s, their change with VDD s/mV), cpu_s."""
    groups = []
    pu = pd = code_nodes(24, "vdd", "0")
    for c in DELAY_CODES:
        code = code_nodes(c, "vdd", "0")
        groups.append(f"* write, code {c}\n"
                      f"Xw{c} win {code} wo{c} vdd 0 {names['dly_line']}\n"
                      f"Xwd{c} wo{c} vdd 0 {pu} {pd} wpad{c} vdd 0 vddq 0 {names['drv']}\n"
                      f"Rwp{c} wpad{c} 0 40\n")
    # pulses (rise, fall, rise, fall) from 0.25 ns, VDD's step once the last has left every line, and the
    # pulses again 0.3 ns after it
    first = 250e-12 + 125e-12 * np.arange(4)
    t_step = first[-1] + WRITE_LONGEST
    edges_at = np.r_[first, t_step + 300e-12 + first - first[0]]
    probes = "v(win) " + " ".join(f"v(wo{c})" for c in DELAY_CODES)
    fill = {"includes": include, "groups": "\n".join(groups), "probes": probes,
            "vpwl": vdd_step(t_step), "wpwl": pwl_text(edges_at, [1, 0] * 4, 0, "{vdd}", T2080),
            "tstop": f"{(edges_at[-1] + WRITE_LONGEST) * 1e9:.3f}n"}
    values, folder, cpu_s = delays_deck("write", fill, "delays_write")
    w = read_wrdata(folder / "delays.txt", ["v(win)"] + [f"v(wo{c})" for c in DELAY_CODES])
    time, half = w["time"], values["delays_vdd"] / 2
    after = time > 0.15e-9                           # powered up, ahead of the first edge (0.23 ns)

    def write_delays(vout):
        d = centring.ordered_delays(time[after], w["v(win)"][after], vout[after], half)
        return float(np.mean(d[1:4])), float(np.mean(d[5:]))   # the first rise out of idle left out

    write, write_after = np.array([write_delays(w[f"v(wo{c})"]) for c in DELAY_CODES]).T
    return (write, (write_after - write) / (VDD_STEP * 1e3)), cpu_s


def read_delays_group(names, odt):
    """The read run's circuit in tb/lane_delays.sp: the pads on the ODT of drv at the codes odt, the read
    path at READ_CODE."""
    code = code_nodes(READ_CODE, "vdd", "0")
    term = f"{code_nodes(odt['pu'], 'vdd', '0')} {code_nodes(odt['pd'], 'vdd', '0')}"
    return (f"* read, code {READ_CODE}: the pads through their straps onto the ODT of drv (in and oe low,\n"
            f"* odt high); the receivers on the drivers' outputs, as in tb/lane.sp\n"
            f"Xot 0 0 vdd {term} rtd vdd 0 vddq 0 {names['drv']}\n"
            f"Xoc 0 0 vdd {term} rcd vdd 0 vddq 0 {names['drv']}\n"
            f"Xoq 0 0 vdd {term} dqd vdd 0 vddq 0 {names['drv']}\n"
            f"Xst rtd rt 0 pad_strap\n"
            f"Xsc rcd rc 0 pad_strap\n"
            f"Xsq dqd dqp 0 pad_strap\n"
            f"Xr rtd rcd gate ro rob vdd 0 {names['dqs_rx']}\n"
            f"Crb rob 0 1f\n"
            f"* the spine to the far tap, as in tb/lane.sp\n"
            f"Xsp ro rsp vdd 0 lane_spine\n"
            f"Xre rsp {code} re vdd 0 {names['dly_line']}\n"
            f"Xri re rd vdd 0 lane_inv\n"
            f"Xvr vr vm vh vddq 0 vref\n"
            f"Xse dqd vr re qe qeb vdd 0 {names['slicer']}\n"
            f"Xso dqd vr rd qo qob vdd 0 {names['slicer']}\n"
            f"Xde qe re 0 de0 de1 de2 de3 dek vdd 0 {names['demux']}\n"
            f"Xdo qo rd 0 do0 do1 do2 do3 dok vdd 0 {names['demux']}\n")


def run_read_delays(names, include, odt):
    """The read path at READ_CODE: (even clock's delay s, odd clock's, their mean change with VDD s/mV,
    strobe edges swallowed), cpu_s."""
    group = read_delays_group(names, odt)
    # DQS_c rises at READ_T0 (static preamble), DQS_t toggles PRE_STATIC_R UI later (rising first), DQ
    # READ_TOGGLES UI after that with DQS_t's levels; every source low (the ODT) before READ_T0
    first = READ_T0 + PRE_STATIC_R * UI
    toggles = first + UI * np.arange(READ_TOGGLES + READ_EDGES)
    dqs = (np.arange(toggles.size) + 1) % 2
    gate_open = first + CHANNEL_DELAY - PRE_STATIC_R / 2 * UI
    t_step = toggles[READ_TOGGLES + VDD_STEP_EDGE] + CHANNEL_DELAY + UI / 2
    fill = {"includes": include, "groups": group, "probes": "rdiff v(dqd) v(re) v(rd)", "vpwl": vdd_step(t_step),
            "tpwl": pwl_text(toggles, dqs, 0, "{vddq}", T2080_DRAM),
            "cpwl": pwl_text(np.r_[READ_T0, toggles], np.r_[1, 1 - dqs], 0, "{vddq}", T2080_DRAM),
            "dqpwl": pwl_text(toggles[READ_TOGGLES:], dqs[READ_TOGGLES:], 0, "{vddq}", T2080_DRAM),
            "gpwl": pwl_text([gate_open], [1], 0, "{vdd}", T2080),
            "tstop": f"{(toggles[-1] + CHANNEL_DELAY + 0.6e-9) * 1e9:.3f}n"}
    values, folder, cpu_s = delays_deck("read", fill, "delays_read")
    w = read_wrdata(folder / "delays.txt", ["rdiff", "v(dqd)", "v(re)", "v(rd)"])
    time, half = w["time"], values["delays_vdd"] / 2
    read = time > gate_open                          # the pads settled in the static preamble

    # Only the averaged edges are held to the pairing guard, because the first data edge out of idle can
    # lie far from its strobe crossing.
    used = np.r_[READ_SKIP:BEFORE_STEP, AFTER_STEP:READ_EDGES]

    def read_delay(vout, invert=False):
        got = centring.data_to_clock_delays(time[read], w["v(dqd)"][read], values["delays_vddq"] / 4,
                                            w["rdiff"][read], vout[read], half, READ_TOGGLES, invert=invert,
                                            use=used)
        d = got.delays_s
        return float(np.mean(d[READ_SKIP:BEFORE_STEP])), float(np.mean(d[AFTER_STEP:])), got.lost

    (even, even_up, lost_even), (odd, odd_up, lost_odd) = read_delay(w["v(re)"]), read_delay(w["v(rd)"], True)
    slope = ((even_up - even) + (odd_up - odd)) / 2 / (VDD_STEP * 1e3)
    return (even, odd, slope, max(lost_even, lost_odd)), cpu_s


def vdd_step(t):
    """The VDD source's points: VDD_STEP up, centred on t."""
    return f"0 {{vdd}} {(t - T2080) * 1e12:.3f}p {{vdd}} {(t + T2080) * 1e12:.3f}p {{vdd+{VDD_STEP}}}"


def pwl_text(times, levels, start, high, t2080):
    """A PWL source's points: from level `start`, linear ramps of 20-80% time t2080 to each level
    (0 or 1, times `high`, a deck expression) centred on each time."""
    t, v = stimulus.steps(times, levels, start, t2080, times[-1] + 1e-9)
    return " ".join(f"{ti * 1e12:.3f}p {{{vi}*{high.strip('{}')}}}" for ti, vi in zip(t, v))


def run_codes(names, include):
    """The lane's settings at the corner from its own logic on the models (tb/lane_codes.py: zq_fsm and
    zq_cnt on the ZQ model, train on the read model built from this bench's delays table): (Plan's codes,
    figures, CPU seconds)."""
    gate_delay, cpu = lane_codes.gate_path_delay("codes_")
    found = lane_codes.lane_codes("codes_", lambda odt: run_delays(names, include, odt), CHANNEL_DELAY, gate_delay)
    codes = lane_codes.plan_codes(found)
    fig = {"lane_codes_source": 1, "pu_code": codes["pu"], "pd_code": codes["pd"], "rdqs_code": codes["rdqs"],
           "read_offset": codes["read_offset"], "gate_open_ui": codes["gate_open_ui"],
           "gate_close_ui": codes["gate_close_ui"], "wdqs_code": codes["wdqs"],
           "wdqs_launch_ui": codes["wdqs_late"], "rdqs_path_ps": codes["rdqs_delay"] * 1e12,
           "wdqs_path_ps": codes["wdqs_delay"] * 1e12, "gate_mux_delay_ps": gate_delay * 1e12}
    fig |= {key: found[key] for key in ("zq_cal_us", "zq_open", "zq_short", "zq_rail", "zq_timeout", "read_lost",
                                        "win_edge", "wr_edge", "model_e_ui", "model_wr_off_ui", "train_clocks")}
    fig |= {key: found[key] for key in found if key.startswith("model_byte_")}
    table = found["table"]
    for c, dw, de, do, dv in zip(table["codes"], table["write"], table["read_even"], table["read_odd"],
                                 table["read_vdd_ps_per_mv"]):
        fig[f"wdqs_delay_ps_{c}"] = dw * 1e12
        fig[f"rdqs_delay_ps_{c}"] = (de + do) / 2 * 1e12
        fig[f"rdqs_odd_skew_ps_{c}"] = (do - de) * 1e12
        fig[f"rdqs_vdd_ps_per_mv_{c}"] = dv
    fig["delays_cpu_s"] = found["delays_cpu_s"]
    return codes, fig, cpu + found["delays_cpu_s"] + found["cpu_s"]


def run_files(plan, names, include, codes, folder, ck_t0):
    """The run's deck text: its sections of tb/lane.sp, the fields filled in."""
    files = plan.write_files(folder)
    if "codereg" in plan.sections:
        bus = " ".join([f"pc{k}" for k in range(6)] + [f"dc{k}" for k in range(6)])
    else:
        bus = f"{code_nodes(codes['pu'])} {code_nodes(codes['pd'])}"
    vectors = ["v(dq_far)", "v(dqst_far)", "v(dqsc_far)", "v(dq_pad)", "v(dq_in)", "v(dqst_dl)",
               "v(vddq_d,vssq_d)", "v(vdd_d,vss_d)"]
    # the clock leaf's repeaters (Vs_ck) count as the clkbufs do: the victim slice's own leaf in full, and the
    # DQS slice's leaf, the same circuit, as a quarter with the rest of the write-DQS path
    # the word bus (Vs_wb) is the slice's own; the logic's word flops are not counted, as codereg is not
    senses = ["Vs_ck", "Vs_cbv", "Vs_mx", "Vs_dr"] + (["Vs_dv", "Vs_rt", "Vs_sr", "Vs_wb"] if plan.serializer
                                                      else [])
    saves = [v for v in vectors if "," not in v] + ["v(vdd_d)", "v(vss_d)", "v(vddq_d)", "v(vssq_d)"]
    saves += [f"i({s})" for s in senses + ["Vq_dr", "Vs_cbs", "Vs_mxt", "Vs_mxc", "Vs_dlt", "Vs_dlc", "Vs_drt",
                                           "Vs_drc", "Vq_drt", "Vq_drc"]]
    lets = [f"let i_vic_vdd = {' + '.join(f'i({s})' for s in senses)}",
            "let i_vic_vddq = i(Vq_dr)",
            "let i_dqs_vdd = i(Vs_ck) + i(Vs_cbs) + i(Vs_mxt) + i(Vs_mxc) + i(Vs_dlt) + i(Vs_dlc) + i(Vs_drt)"
            " + i(Vs_drc)",
            "let i_dqs_vddq = i(Vq_drt) + i(Vq_drc)"]
    vectors += ["i_vic_vdd", "i_vic_vddq", "i_dqs_vdd", "i_dqs_vddq"]
    ic = ""
    if plan.serializer:
        word = WORD_NODES + ["v(vck1g)"]
        saves += word
        vectors += word
        ic = launch_reset(names["retime8"])
    if plan.reads:
        read = [f"v({side}{k})" for side in "ab" for k in range(4)] + ["v(a_ckd)", "v(b_ckd)", "v(rd_ck)",
                                                                       "v(rd_ckb)", "v(qa)", "v(qb)", "v(gate)",
                                                                       "v(gate_d)", "v(rst)", "v(vss_d)"]
        saves += read + ["i(Vs_dlr)"]
        vectors += read + ["i_rdline"]
        lets.append("let i_rdline = i(Vs_dlr)")
        ic += ".ic v(vref1)={vddq/4} v(vref2)={vddq/2} v(vref3)={3*vddq/4}"
    fill = {"includes": include, "sources": sources_text(files), "wcode": code_nodes(codes["wdqs"]),
            "rcode": code_nodes(codes["rdqs"]), "bus": bus, "tstop": f"{plan.t_end * 1e9:.3f}n",
            "tmax": os.environ.get("LANE_TMAX", TMAX), "ic": ic, "save": " ".join(saves),
            "let": "\n".join(lets), "wrdata": " ".join(vectors), "ck_t0": f"{ck_t0 * 1e12:.2f}p"} | names
    return template("lane.sp", plan.sections, fill), vectors


def launch_reset(retime8):
    """.ic lines that hold the logic's word flops (tb/lane.sp: Xlr) at 0 until the first ck1g edge: each
    flop's slave node high, its inverter low, q low. A retime8 twin has no such nodes and keeps its own."""
    if retime8 != "retime8":
        return ""
    nodes = [f"v(xlr.xf{i}.s)={{vdd}} v(xlr.xf{i}.sb)=0 v(l{i})=0" for i in range(8)]
    return "".join(f".ic {line}\n" for line in nodes)


def measure_words(w, values, plan):
    """Setup and hold (s) of the words at retime8's inputs against its capturing ck1g edges, each bit's
    50 % crossings against ck1g's rising ones from the first edge on (lofzq/capture.py)."""
    level = values["lane_vdd"] / 2
    return capture.setup_hold(w["time"], w["v(vck1g)"], [w[v] for v in WORD_NODES], level,
                              plan.frame0 - FRAME / 4)


def run_lane(names, include, codes):
    """Play the lane deck once for each of RUNS, LANE_WORKERS of them at a time (default 1); return
    (figures, cpu_s). Under signoff the five corners' lanes are jobs side by side with the other benches,
    so the runs go one after another there; LANE_WORKERS=3 plays them side by side for a lane alone.
    The bench's phases start early by the clock leaf's delay at the corner (run_leaf)."""
    leaf, leaf_cpu = run_leaf(names)
    ck_t0 = T_CK0 - leaf
    if ck_t0 < T2080:
        raise RunError(f"the clock leaf's delay {leaf * 1e12:.1f} ps leaves the bench phases no room to start early")
    jobs = prepare_runs(names, include, codes, ck_t0)
    workers = env_number("LANE_WORKERS", 1)
    if not 1 <= workers <= len(jobs):
        raise RunError(f"LANE_WORKERS={workers}: give 1 to {len(jobs)}")
    with ThreadPoolExecutor(max_workers=workers) as pool:
        started = {name: pool.submit(play, name, text) for name, (_, text, _) in jobs.items()}
        done = {name: job.result() for name, job in started.items()}
    fig, cpu = measure_runs(jobs, done)
    fig |= {"clock_leaf_delay_ps": leaf * 1e12, "lane_leaf_cpu_s": leaf_cpu}
    return fig, cpu + leaf_cpu


def run_leaf(names):
    """The clock's delay (s) at the clkbufs' outputs from the tree's last repeater and the leaf
    (tb/lane_leaf.sp): against a clkbuf that the bench phase drives straight, so that it also holds the
    clkbuf's slower answer to the leaf's edge; and the run's CPU seconds."""
    text = template("lane_leaf.sp", set(), {"clkbuf": names["clkbuf"], "tstop": f"{LEAF_TSTOP * 1e9:.3f}n"})
    values, folder, cpu_s = run_deck(None, "lane_leaf", text=text)
    if "leaf_vdd" not in values:
        raise RunError(f"{folder}/run.log: the deck printed no leaf_vdd")
    w = read_wrdata(folder / "leaf.txt", ["v(a0)", "v(s0)"])
    return clock_tree.clock_lag(w["time"], w["v(a0)"], w["v(s0)"], values["leaf_vdd"] / 2, T_CK0 + CLOCK_PERIOD,
                     CLOCK_PERIOD), cpu_s


def play(name, text):
    """One run of the deck: (values, folder, cpu_s, retried).

    ngspice's 'Timestep too small' at a node resting at a rail comes and goes with the largest step (the
    read run at ff_cold once stopped so at 2.88 ns, on the package's VDDQ: doc/failures.md). A run that
    stops so is played once more with the largest step at RETRY_TMAX and at ngspice's trtol of 1 (no
    xtrtol); its first log is kept as run_first.log and its CPU is counted. Any other failure, or a second
    one, stops the bench."""
    try:
        return run_deck(None, f"lane_{name}", text=text, minutes=300) + (0,)
    except RunError as error:
        log = work_dir(f"lane_{name}") / "run.log"
        if not log.is_file() or "Timestep too small" not in log.read_text(errors="replace"):
            raise
        first_cpu = getattr(error, "cpu_s", None)
        if first_cpu is None:
            raise
        log.rename(log.with_name("run_first.log"))
    shorter, count = re.subn(r"^(\.tran(?:[ \t]+\S+){3}[ \t]+)\S+", rf"\g<1>{RETRY_TMAX}", text, count=1,
                             flags=re.M)
    if count != 1:
        raise RunError(f"lane_{name}: the deck has no .tran line with a largest step to shorten")
    shorter = re.sub(r"^set xtrtol=\S+\n", "", shorter, flags=re.M)
    values, folder, cpu_s = run_deck(None, f"lane_{name}", text=shorter, minutes=300)
    return values, folder, cpu_s + first_cpu, 1


def prepare_runs(names, include, codes, ck_t0):
    """{run: (plan, deck text, vectors)} for each of RUNS, its files written in its folder; the bench phases'
    first edge at ck_t0 (s)."""
    jobs = {}
    for name, spec in RUNS.items():
        plan = Plan(codes, spec)
        folder = work_dir(f"lane_{name}")
        text, vectors = run_files(plan, names, include, codes, folder, ck_t0)
        if name in XTRTOL:
            text = set_xtrtol(text, XTRTOL[name])
        (folder / "lane.sp").write_text(text)
        jobs[name] = (plan, text, vectors)
    return jobs


def set_xtrtol(text, value):
    """The deck with `set xtrtol` first in its .control block, before its run."""
    if not value > 0:
        raise RunError(f"xtrtol {value} is not a positive number")
    out, count = re.subn(r"^\.control[ \t]*$", f".control\nset xtrtol={value:g}", text, count=1, flags=re.M)
    if count != 1 or not re.search(r"^set xtrtol=\S+\nrun$", out, re.M):
        raise RunError("the lane deck has no .control block that starts with its run")
    return out


def measure_runs(jobs, done):
    """The lane's figures and CPU seconds from the runs' results {run: (values, folder, cpu_s, retried)}."""
    fig, cpu = {}, 0.0
    write_bits = write_errors = 0
    read_line = None
    for name, (plan, _, vectors) in jobs.items():
        values, folder, cpu_s, retried = done[name]
        cpu += cpu_s
        fig[f"lane_{name}_cpu_s"] = cpu_s
        fig[f"lane_{name}_retried"] = retried
        w = read_wrdata(folder / "lane.txt", vectors)
        bits, errors, per_burst = measure_writes(w, values, plan)
        write_bits += bits
        write_errors += errors
        fig |= {f"{name}_{key}": value for key, value in per_burst.items()}
        if plan.serializer:
            timing = measure_words(w, values, plan)
            fig[f"{name}_word_setup_ps"] = timing.setup_s * 1e12
            fig[f"{name}_word_hold_ps"] = timing.hold_s * 1e12
            fig[f"{name}_word_edges"] = timing.crossings
        if plan.reads:
            fig |= measure_reads(w, values, plan)
            read_line = read_line_energy(w, values, plan)
        if name == EYE_RUN:
            fig |= measure_eye_energy(w, values, plan)
            fig |= model_agreement(w, values, plan, fig["eye_height_mv"])
    if "read_bits" not in fig or "eye_height_mv" not in fig:
        raise RunError("RUNS holds no read run or no eye run")
    # the bit's read delay line idles during a write: its energy a bit, from the read run's write burst
    fig["energy_read_line_pj_bit"] = read_line * 1e12
    fig["energy_pj_bit"] += fig["energy_read_line_pj_bit"]
    fig |= {"write_bits": write_bits, "write_errors": write_errors}
    words = [name for name, (plan, _, _) in jobs.items() if plan.serializer]
    if not words:
        raise RunError("RUNS holds no run with the serializer")
    fig["word_setup_ps"] = min(fig[f"{name}_word_setup_ps"] for name in words)
    fig["word_hold_ps"] = min(fig[f"{name}_word_hold_ps"] for name in words)
    fig["bits"] = write_bits + fig["read_bits"]
    fig["bit_errors"] = write_errors + fig["read_errors"]
    return fig, cpu


def measure_writes(w, values, plan):
    """What the DRAM captured on its DQS in one run, burst by burst: (bits, errors, {figure: value}).
    A bit of a burst that the capture missed counts as an error."""
    time, vddq = w["time"], values["lane_vddq"]
    bits = errors = 0
    fig = {}
    for k, (burst, (a, b)) in enumerate(zip(plan.writes, plan.dqs_windows), start=1):
        on = (time > a) & (time < b + CHANNEL_DELAY + 0.5e-9)
        got = dram.capture(time[on], w["v(dq_far)"][on], w["v(dqst_far)"][on], w["v(dqsc_far)"][on], vddq / 4)
        result = bitcmp.compare(burst["bits"], got)
        n = burst["bits"].size
        bits += n
        errors += result.errors + (n - result.bits)
        fig[f"write{k}_errors"] = result.errors + (n - result.bits)
        fig[f"write{k}_shift"] = result.shift
    return bits, errors, fig


def measure_reads(w, values, plan):
    """Each read: the two demuxes' words, taken 0.4 ns after each ckd rise while rst is low (the demux's d
    change within a flop delay of ckd rising and hold until the next load), compared bit for bit with what
    the DRAM sent at the read's offset. A bit of the burst not delivered counts as an error and not as a
    bit. The word that holds the burst's last bit is compared on its own (read{k}_last_word_bits, _errors),
    and lofzq/last_word.py times it: from its outputs settled to wclk's rise after the odd demux's last
    load (read{k}_wclk_margin_ps) and to rst's rise, the gate's close at the demuxes (read{k}_rst_margin_ps);
    read{k}_wclk_by_reset is 1 where rst made that rise. A last word that cannot be timed (cut by the reset)
    gives read{k}_last_word_timed = 0 and no margins."""
    time, vdd = w["time"], values["lane_vdd"]
    fig = {"read_bits": 0, "read_errors": 0}
    for k, read in enumerate(plan.reads, start=1):
        try:
            window = last_word.reset_window(time, w["v(rst)"], vdd, read["open"])
        except edges.MeasureError as error:
            raise RunError(f"read {k}: {error}") from None
        # A word cut by the reset is counted by the compare below; it has no timing. The data are taken
        # against the die's VSS: the ODT's turn-off bounces it by some 80 mV at tt.
        data = {side: [w[f"v({side}{j})"] - w["v(vss_d)"] for j in range(4)] for side in "ab"}
        try:
            timing = last_word.last_word(time, w["v(a_ckd)"], w["v(b_ckd)"], w["v(rst)"], data["a"], data["b"],
                                         vdd, read["open"])
        except edges.MeasureError as error:
            print(f"lane: read {k}: the last word has no timing: {error}", file=sys.stderr)
            timing = None
        words = []
        for side in "ab":
            rises = last_word.loads(time, w[f"v({side}_ckd)"], vdd, window)
            if rises.size == 0:
                raise RunError(f"read {k}: demux {side} delivered no word")
            cols = [bitcmp.sample(time, w[f"v({side}{j})"], rises + 0.4e-9, vdd / 2) for j in range(4)]
            words.append(np.array(cols).T)
        n = min(len(words[0]), len(words[1]))
        received = np.stack([words[0][:n], words[1][:n]], axis=2).reshape(-1)   # a0 b0 a1 b1 ... per word
        result = bitcmp.compare_at(read["bits"], received, read["offset"])
        missing = read["bits"].size - result.bits
        fig[f"read{k}_bits"] = result.bits
        fig[f"read{k}_errors"] = result.errors + missing
        fig["read_bits"] += result.bits
        fig["read_errors"] += result.errors + missing
        fig[f"read{k}_last_word_bits"], fig[f"read{k}_last_word_errors"] = last_word.last_word_bits(
            read["bits"], received, read["offset"])
        fig[f"read{k}_last_word_timed"] = int(timing is not None)
        if timing is not None:
            fig[f"read{k}_wclk_margin_ps"] = timing.wclk_margin_s * 1e12
            fig[f"read{k}_rst_margin_ps"] = timing.rst_margin_s * 1e12
            fig[f"read{k}_wclk_by_reset"] = timing.by_reset
    return fig


def read_line_energy(w, values, plan):
    """The read delay lines' energy a bit (J) over the run's write bursts, while they idle: the strobe's
    and the gate's (tb/lane.sp: Xdlr, Xdlg)."""
    time, vdd = w["time"], values["lane_vdd"]
    joules = sum(energy.energy(time, [(vdd, w["i_rdline"])], b["t0"], b["t1"]) for b in plan.writes)
    return energy.per_bit(joules, sum(b["bits"].size for b in plan.writes))


def measure_eye_energy(w, values, plan):
    """Write eye of the victim at the DRAM pad over the run's one burst, the die's VDD bounce over it
    (peak to peak), and the burst's energy: the victim's write path and a quarter of the write-DQS path."""
    if len(plan.writes) != 1:
        raise RunError("the eye run must hold one burst")
    time, vdd, vddq = w["time"], values["lane_vdd"], values["lane_vddq"]
    burst = plan.writes[0]
    height, width, _ = victim_eye(time, w["v(dq_far)"], burst, vddq / 4)
    fig = {"eye_height_mv": height * 1e3, "eye_width_ui": width, "eye_bits": burst["bits"].size}
    t0, t1 = burst["t0"], burst["t1"]
    fig["vdd_bounce_mv"] = bounce.peak_to_peak(time, w["v(vdd_d,vss_d)"], t0, t1) * 1e3
    e_vic = energy.energy(time, [(vdd, w["i_vic_vdd"]), (vddq, w["i_vic_vddq"])], t0, t1)
    e_dqs = energy.energy(time, [(vdd, w["i_dqs_vdd"]), (vddq, w["i_dqs_vddq"])], t0, t1)
    fig["energy_pj_bit"] = energy.per_bit(e_vic + e_dqs / 4, burst["bits"].size) * 1e12
    fig["energy_victim_pj_bit"] = energy.per_bit(e_vic, burst["bits"].size) * 1e12
    fig["energy_dqs_pj_bit"] = energy.per_bit(e_dqs / 4, burst["bits"].size) * 1e12
    return fig


def model_agreement(w, values, plan, eye_height_mv):
    """The write model (lofzq/wr_model.py: model/wr_*.sv, its blocks measured at this corner in this run) on
    this eye run's bits: the victim's burst, the two neighbours and the mult=13 aggressor on their own PRBS7
    states (Plan.write_files: 0x21, 0x5C, 0x0F) on the same slots, the victim's input where this run's
    v(dq_in) crosses VDD/2. Returns model_eye_height_mv_lane, model_eye_width_ui_lane (MODEL, at VDDQ/4,
    no noise or jitter beyond its blocks'), model_lane_cpu_s and eye_model_error_pct, 100 |model -
    transistors| / transistors on the eye height."""
    burst = plan.writes[0]
    time = w["time"]
    on = (time > burst["t0"] - UI) & (time < burst["t1"] + UI)
    offset = wr_model.input_offset(time[on], w["v(dq_in)"][on], values["lane_vdd"] / 2, T_CK0, UI)
    fig = wr_model.lane_eye_model("lane_wrmodel_", (plan.codes["pu"], plan.codes["pd"]), RUNS[EYE_RUN]["state"],
                                  (0x21, 0x5C), 0x0F, 13, burst["bits"].size, round((burst["t0"] - T_CK0) / UI),
                                  T_CK0, offset, CHANNEL_DELAY)
    fig["eye_model_error_pct"] = wr_model.error_pct(fig["model_eye_height_mv_lane"], eye_height_mv)
    return fig


def victim_eye(time, wave, burst, threshold):
    """Eye of a burst at the DRAM pad, its bit grid found from the wave's crossings: (height V, width UI,
    t0 s: the start of the burst's bit 0 on that grid)."""
    expect = burst["t0"] + CHANNEL_DELAY
    on = (time > expect - 2 * UI) & (time < burst["t1"] + CHANNEL_DELAY + 2 * UI)
    cross = edges.crossings(time[on], wave[on], threshold)
    phase = np.angle(np.mean(np.exp(2j * np.pi * (cross - expect) / UI))) / (2 * np.pi) * UI
    best = None
    for shift in range(-2, 3):
        t0 = expect + phase + shift * UI
        result = eye.eye(time, wave, UI, t0, burst["bits"], threshold)
        if best is None or result.height_v > best[0].height_v:
            best = (result, t0)
    return best[0].height_v, best[0].width_ui, best[1]


def main():
    # The two transistor zq runs set CI's wall time while five lanes and the other benches run beside
    # them on the same cores, so the lane and its ngspice runs take a lower priority.
    os.nice(LANE_NICE)
    parts = os.environ.get("LANE_PARTS", "checks,codes,lane").split(",")
    if unknown := set(parts) - {"checks", "codes", "lane"}:
        raise RunError(f"LANE_PARTS names no part: {', '.join(sorted(unknown))}")
    if "lane" in parts and "codes" not in parts:
        raise RunError("LANE_PARTS: the lane needs its codes: give codes with it")
    twinned = twins()
    names, include = netlist_blocks(twinned)
    figures, total = {}, 0.0
    if twinned:
        figures["twins"] = len(twinned)
    if "checks" in parts:
        checks, cpu = run_checks()
        figures |= checks
        figures["checks_cpu_s"] = cpu
        total += cpu
    if "codes" in parts:
        codes, found, cpu = run_codes(names, include)
        figures |= found
        figures["codes_cpu_s"] = cpu
        total += cpu
    if "lane" in parts:
        lane, cpu = run_lane(names, include, codes)
        figures |= lane
        figures["lane_cpu_s"] = cpu
        total += cpu
    figures["cpu_s"] = total
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (RunError, edges.MeasureError, WaveError, wr_model.ModelError, OSError) as error:
        print(f"lane bench failed: {error}", file=sys.stderr)
        sys.exit(1)
