# Wire loads

Before layout every local net of the slice carries an estimated 0.15 fF of wire, and every long net of
the byte (`floorplan.md`) is an R-C line of `spice/wire.sp`. The parameter wire_x multiplies both, the
local loads and each long net's R and C together, and corner ss_wire2 holds every row at wire_x = 2.
`make wireload X=2` measures what that costs against wire_x = 1 at the same corner: the lane, the write
model, `delay`, `zqmodel` and `offset` at ss_hot and the lane at tt, each at wire_x = 1 and 2 through
`signoff sim --at`, then one table of both (`tb/wireload.py`). The model's row is the real-number model
on parameters measured at the same point.

## Twice the estimate

`make wireload X=2` ran on commit 3af6c1d in CI's clean clone (`build/wireload/X2`, schematic unless the
row says model). X = 2 gives what corner ss_wire2 gives, and no limit is missed there.

| figure | wire_x = 1 | wire_x = 2 | unit | corner |
|---|---|---|---|---|
| write eye height, transistors | 94.4 | 85.9 | mV | ss_hot |
| write eye width, transistors | 0.58 | 0.54 | UI | ss_hot |
| write eye height, model | 134.2 | 131.1 | mV | ss_hot |
| DQS delay step | 6.75 | 6.61 | ps | ss_hot |
| DQS delay range | 361.0 | 324.7 | ps | ss_hot |
| pull-up impedance after calibration, at the bump | 41.27 | 42.81 | ohm | ss_hot |
| pull-down impedance after calibration, at the bump | 40.31 | 41.13 | ohm | ss_hot |
| pull-up to pull-down mismatch | 2.36 | 4.10 | % | ss_hot |
| comparator offset, worst of 16 seeds | 3.64 | 3.61 | mV | ss_hot |
| ZQ calibration time, model | 1.461 | 1.461 | us | ss_hot |
| write energy | 0.373 | 0.420 | pJ/bit | tt |

## Four times the estimate

`make wireload X=4` (the same clone, `build/wireload/X4`) fails and prints no table, because the lane
runs at neither corner. At ss_hot its delays deck lost the strobe (an output crossing in the wrong sense
for its strobe edge), since the read spine's 80 um halves at four times their R and C no longer carry a
4 GHz strobe. At tt the clock leaf delayed the phases by more than a quarter period (149 ps), past what
the leaf's measurement takes.

The other benches ran. Their figures at wire_x = 4 and ss_hot (schematic unless the row says model) are
below, and the pull-up impedance misses its limit of 44 ohm.

| figure | wire_x = 4 | unit |
|---|---|---|
| pull-up impedance after calibration, at the bump | 45.88 | ohm |
| pull-down impedance after calibration, at the bump | 42.82 | ohm |
| pull-up to pull-down mismatch | 7.15 | % |
| DQS delay step | 6.38 | ps |
| DQS delay range | 268.3 | ps |
| delay line DCD | 3.65 | ps |
| comparator offset, worst of 16 seeds | 3.76 | mV |
| ZQ calibration time, model | 1.471 | us |
| write eye height, model | 124.4 | mV |
| write eye width, model | 0.71 | UI |
