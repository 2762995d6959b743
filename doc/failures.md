# Design failures

Each failure met while building Lofzq: what failed, its cause, its fix. Newest last.

## Benches and tools

- **A deck's figures came out as `Error: RHS invalid`.** Cause: corner parameters (`.param vddq`) are
  not vectors in ngspice's control language, and `.meas` lines outside `.control` ran a second analysis
  whose results the control block could not see. Fix: `.csparam vddq_c = {vddq}` and `meas` inside
  `.control` after `run` (doc/conventions.md).
- **The blocks bench printed ngspice's own measure lines as figures.** Cause: the figure pattern took
  any `name = number`, and `meas` prints its result in that shape. Fix: a figure is a line with one space
  each side of `=`, as `echo` writes it; `meas` pads with several (lofzq/run.py).
- **A kit inverter in a test block gave a constant output.** Cause: it was wired in the `.cdl` port order
  (`A VDD VSS Y`); the kit's `.sp`, which is what is simulated, orders `VSS VDD A Y`, and the order
  differs between cells. Fix: ports are read from the `.sp` for each cell (doc/conventions.md).
