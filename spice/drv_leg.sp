* drv_leg: one 240 ohm leg of the low-swing driver, NMOS over NMOS.
* Pull-up: NMOS from VDDQ to the pad, gates at VDD (0.7 V) when on, so Vgs = VDD - VDDQ/2 = 0.45 V at the
* judging point; super-low-Vt fins for that headroom. Pull-down: NMOS to VSSQ, two fins in series per unit,
* because one fin with its gate at VDD is too strong for a fine enough LSB (see below).
* Each side: a base segment (gpu6 / gpd6, on whenever that side is on) plus six binary segments
* (gpu0..5 / gpd0..5, weights 1 2 4 8 16 32). Conductance is linear in the code: G(c) = Gb + c Glsb.
*
* Sizing, from one-leg operating points at VDDQ/2 at every corner (resistance of one unit, ohm):
*   corner    PU slvt fin   PD slvt 2-stack   PU fins for 240   PD units for 240
*   tt           12617          11977               52.6              49.9
*   ss_hot       17618          16363               73.4              68.2
*   ss_cold      17077          14480               71.2              60.3
*   ff_cold       9232           9457               38.5              39.4
* (ss_wire2 is ss_hot for a DC figure: the leg has no resistor and no wire in series.)
* Base 28 units each side: G(0) is 28/38.5 = 0.73 (PU) and 28/39.4 = 0.71 (PD) of the fastest corner's
* need, at least 10% below; G(63) = 91 units is 91/73.4 = 1.24 (PU) and 91/68.2 = 1.33 (PD) of the slowest
* corner's need, at least 10% above. Span 91/28 = 3.25 on both sides (limits 3.0 PU, 2.5 PD). tt needs
* code 24.6 (PU) and 21.9 (PD); the span's geometric centre is sqrt(28 x 91) = 50.5 units, code 22.5.
* One LSB is 1.9% of G at tt's code (1.1% at code 63, 3.6% at code 0); G is linear in the code, so the
* leg is monotonic by construction.
* A single-fin PD unit would need 0.46 fin per LSB for the same centring: fins are whole, so the PD unit is
* a stack of two fins (1.73 times the resistance of one), which puts tt at code 22 with an LSB of 1 unit.
* No series resistor: the impedance is calibrated at VDDQ/2, where the high level sits, and a resistor's
* +-15% spread (rfac) would take span from the code range; the leg stays free of extra nodes.
* Bulk of every NMOS to VSSQ. Fins per finger at most 4 (nfin=4 nf=k) for the large segments.
* mult (default 1): this many legs in parallel (drv uses 6); every device and capacitor carries m={mult},
* because ngspice does not pass an X line's m= to the OSDI (N) devices inside a subcircuit.
* The table is from single-unit operating points; tb/blocks/drv_leg.sp measures the whole leg at each corner.
.subckt drv_leg gpu0 gpu1 gpu2 gpu3 gpu4 gpu5 gpu6 gpd0 gpd1 gpd2 gpd3 gpd4 gpd5 gpd6 pad vddq vssq mult=1
* pull-up segments: 1 fin per LSB, base 28 fins (see the table above)
Nu0 vddq gpu0 pad vssq nmos_slvt l=20n nfin=1 m={mult}
Nu1 vddq gpu1 pad vssq nmos_slvt l=20n nfin=2 m={mult}
Nu2 vddq gpu2 pad vssq nmos_slvt l=20n nfin=4 m={mult}
Nu3 vddq gpu3 pad vssq nmos_slvt l=20n nfin=4 nf=2 m={mult}
Nu4 vddq gpu4 pad vssq nmos_slvt l=20n nfin=4 nf=4 m={mult}
Nu5 vddq gpu5 pad vssq nmos_slvt l=20n nfin=4 nf=8 m={mult}
Nu6 vddq gpu6 pad vssq nmos_slvt l=20n nfin=4 nf=7 m={mult}
* pull-down segments: 1 two-fin stack per LSB, base 28 stacks; top device on the pad, bottom on VSSQ
Nd0a pad gpd0 md0 vssq nmos_slvt l=20n nfin=1 m={mult}
Nd0b md0 gpd0 vssq vssq nmos_slvt l=20n nfin=1 m={mult}
Nd1a pad gpd1 md1 vssq nmos_slvt l=20n nfin=2 m={mult}
Nd1b md1 gpd1 vssq vssq nmos_slvt l=20n nfin=2 m={mult}
Nd2a pad gpd2 md2 vssq nmos_slvt l=20n nfin=4 m={mult}
Nd2b md2 gpd2 vssq vssq nmos_slvt l=20n nfin=4 m={mult}
Nd3a pad gpd3 md3 vssq nmos_slvt l=20n nfin=4 nf=2 m={mult}
Nd3b md3 gpd3 vssq vssq nmos_slvt l=20n nfin=4 nf=2 m={mult}
Nd4a pad gpd4 md4 vssq nmos_slvt l=20n nfin=4 nf=4 m={mult}
Nd4b md4 gpd4 vssq vssq nmos_slvt l=20n nfin=4 nf=4 m={mult}
Nd5a pad gpd5 md5 vssq nmos_slvt l=20n nfin=4 nf=8 m={mult}
Nd5b md5 gpd5 vssq vssq nmos_slvt l=20n nfin=4 nf=8 m={mult}
Nd6a pad gpd6 md6 vssq nmos_slvt l=20n nfin=4 nf=7 m={mult}
Nd6b md6 gpd6 vssq vssq nmos_slvt l=20n nfin=4 nf=7 m={mult}
* estimated wire load on each net of the leg: the 14 gate lines, the pad strap and the stack midpoints
Cw_gpu0 gpu0 vssq {0.15f*wire_x} m={mult}
Cw_gpu1 gpu1 vssq {0.15f*wire_x} m={mult}
Cw_gpu2 gpu2 vssq {0.15f*wire_x} m={mult}
Cw_gpu3 gpu3 vssq {0.15f*wire_x} m={mult}
Cw_gpu4 gpu4 vssq {0.15f*wire_x} m={mult}
Cw_gpu5 gpu5 vssq {0.15f*wire_x} m={mult}
Cw_gpu6 gpu6 vssq {0.15f*wire_x} m={mult}
Cw_gpd0 gpd0 vssq {0.15f*wire_x} m={mult}
Cw_gpd1 gpd1 vssq {0.15f*wire_x} m={mult}
Cw_gpd2 gpd2 vssq {0.15f*wire_x} m={mult}
Cw_gpd3 gpd3 vssq {0.15f*wire_x} m={mult}
Cw_gpd4 gpd4 vssq {0.15f*wire_x} m={mult}
Cw_gpd5 gpd5 vssq {0.15f*wire_x} m={mult}
Cw_gpd6 gpd6 vssq {0.15f*wire_x} m={mult}
Cw_pad pad vssq {0.15f*wire_x} m={mult}
Cw_md0 md0 vssq {0.15f*wire_x} m={mult}
Cw_md1 md1 vssq {0.15f*wire_x} m={mult}
Cw_md2 md2 vssq {0.15f*wire_x} m={mult}
Cw_md3 md3 vssq {0.15f*wire_x} m={mult}
Cw_md4 md4 vssq {0.15f*wire_x} m={mult}
Cw_md5 md5 vssq {0.15f*wire_x} m={mult}
Cw_md6 md6 vssq {0.15f*wire_x} m={mult}
.ends drv_leg
