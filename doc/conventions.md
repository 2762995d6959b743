# Design conventions

How the blocks, benches and scripts of Lofzq are written, so that any deck can load any block.

## Files

| folder | holds |
|---|---|
| `spice/` | the IP: one block a file, `spice/BLOCK.sp`, one `.subckt BLOCK` each. Leaf blocks are listed in `signoff/lofzq.toml`; the levels above (`drv`, `dly_line`, `dqs_spine`, `tdcmp`, `zq_replica`) are `.include`d by the decks that use them. |
| `bench/` | bench-only models, not IP: channel, package, DRAM, sources, each with a deck that checks it. |
| `tb/blocks/` | one deck per leaf block, `tb/blocks/BLOCK.sp`, and where needed a companion `BLOCK.py` with `measure(values, folder)`. `tb/blocks.py` runs them all (bench `blocks`). |
| `tb/` | the other bench commands (`lane.py`, `zq.py`, `offset.py`) and their decks. |
| `lofzq/` | the project's Python: running a deck (`run.py`), reading waveforms (`waves.py`) and the measurements; each with tests in `tests/`. |
| `rtl/`, `model/`, `flow/` | SystemVerilog logic, real-number models, the OpenROAD flow script. |
| `tests/cases/`, `tests/fixtures/`, `tests/faults/` | inputs the project wrote, files from elsewhere, planted faults (patches). |

## Subcircuits

- Ports: signals first, then supplies, named `vdd vss` (core, 0.7 V) and `vddq vssq` (I/O, 0.5 V).
- Devices: ASAP7 BSIM-CMG through OSDI, so instance names start with `N`:
  `Nm1 d g s b nmos_lvt l=20n nfin=4` (add `nf=` for fingers). NMOS bulk to the block's ground,
  PMOS bulk to its supply. Each device line carries a short comment with the reason for its size.
- Resistors and capacitors are ideal elements scaled by the corner: `R1 a b {240*rfac}`,
  `C1 a b {200f*cfac}`.
- Every local net carries its estimated wire load: `Cw_net net vss {0.15f*wire_x}` (to the block's
  own ground), so that corner `ss_wire2` doubles it.
- Kit standard cells may be used where a designer would use them (flip-flops, latches, gates). Their
  netlists are `$PDK_ROOT/asap7/netlist/asap7sc7p5t_28_R.sp` (the `.sp`, not the `.cdl`); signoff pulls
  in each one a block uses. Their port order is the `.sp` file's and differs from cell to cell
  (`INVx1_ASAP7_75t_R VSS VDD A Y`, `BUFx16f_ASAP7_75t_R A VSS VDD Y`): read it with
  `grep -i '^.subckt NAME ' $PDK_ROOT/asap7/netlist/asap7sc7p5t_28_R.sp`.
- Mismatch, where a bench asks for it, is `delvtrand=` on the instance line
  (sigma = 30 mV / sqrt(nfin x nf)).
- No `.temp`, no model `.include` and no `.option` of the corner in a block or a deck: signoff's header
  sets models, temperature and the parameters `vdd vddq rfac cfac wire_x rzq`.

## Decks

A deck is a plain ngspice deck: a title line, the circuit, `.tran`, and a `.control` block that runs,
measures and echoes. `lofzq/run.py` puts the corner's header and the blocks after the title line.

- `.include` paths count from the project's root (`.include spice/drv.sp`, `.include bench/chan3.sp`):
  signoff's start-up file puts the root on ngspice's sourcepath.
- Corner parameters reach the control language through `.csparam vddq_c = {vddq}`; `.meas` goes inside
  `.control` (`meas tran ...`), after `run`.
- Figures are echoed one a line as `echo "BLOCK_NAME = $&vec"` (one space each side of `=`), and the
  last line of `.control` is `echo "deck_done = 1"`: a run without it is a failed run.
- A measure that can fail is never reused in a later line; a failed measure fails the run.
- Waveforms for Python go through `set wr_singlescale`, `set wr_vecnames`, `wrdata FILE vectors...`
  into the run's own folder; `lofzq.waves.read_wrdata` reads them.
- Sources feed clocks and data through a real source impedance with real edges (20 ps 20-80%,
  100 ohm for clocks); each block is loaded with its next stage (the real block where it exists).
- Time step: `.tran 0.5p ...` or finer where edges are a few ps; `set num_threads=1` is in signoff's
  start-up file.
- Temperature comes from the corner; decks reach both ends of the range through the corners
  `ss_cold` (0 C) and `ss_hot`/`ss_wire2` (110 C).

## Running while designing

One bench at one corner, each worker in its own run folder:

    BLOCKS=dly_line signoff sim signoff/lofzq.toml blocks --corner tt --out build/signoff/w_dly

The run's deck and log are in `build/signoff/w_dly/spec/blocks/tt/dly_line/`.
