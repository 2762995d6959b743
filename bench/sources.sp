* sources: bench-only sources of the lane's clocks; the data, control and code sources are files.
*
* clk4ph: the slice's four 2 GHz clock phases, ck_i rising at t0 + i x 125 ps, 50% duty, 20 ps 20-80%
* (linear ramps of 20 ps / 0.6), each through 100 ohm, referred to ref (the die's VSS where they land).
*
* Data words, controls (oe, odt, ld, gate, rst, rstb) and codes are piecewise-linear files written by
* lofzq.stimulus (bits_wave, steps: linear ramps of a stated 20-80% time, 20 ps for the bench) and played
* by XSPICE filesource through 100 ohm: stimulus.filesource() gives the deck's lines. The logic's 8-bit
* words come at 1 GHz from a PRBS7, bit 0 first in time, changing half a 1 GHz period away from the edge
* of ck1g that takes them.
.subckt clk4ph ck0 ck1 ck2 ck3 ref vhi=0.7 t2080=20p per=500p t0=125p
.param tr={t2080/0.6}
V0 s0 ref pulse(0 {vhi} {t0-tr/2} {tr} {tr} {per/2-tr} {per})
V1 s1 ref pulse(0 {vhi} {t0+per/4-tr/2} {tr} {tr} {per/2-tr} {per})
V2 s2 ref pulse(0 {vhi} {t0+per/2-tr/2} {tr} {tr} {per/2-tr} {per})
V3 s3 ref pulse(0 {vhi} {t0+3*per/4-tr/2} {tr} {tr} {per/2-tr} {per})
* 100 ohm source impedance of each phase
R0 s0 ck0 100
R1 s1 ck1 100
R2 s2 ck2 100
R3 s3 ck3 100
.ends clk4ph
