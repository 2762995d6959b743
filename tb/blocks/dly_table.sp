dly_table: the delay line's delay per code for the read path's model, 20 codes measured, the rest interpolated
* The circuit, driver, load, code sources and pulse groups of tb/blocks/dly_line.sp, with 5 groups
* instead of 16: c[5:2] = 0, 1, 2, 14 and 15, each with c[1:0] = 0, 1, 2, 3 (codes 0-11 and 56-63).
* tb/blocks/dly_table.py interpolates the other codes linearly in c[5:2] between groups 2 and 14 at each
* c[1:0] (lofzq/rd_model.py, interpolate_table). Why those groups: in the full deck's tables at tt,
* ff_cold, ss_cold and ss_hot the first two coarse steps are 1.5 to 2.6 ps shorter than the rest and the
* fine steps at c[5:2] = 15 about 0.7 to 1.3 ps longer, while the steps of groups 2 to 14 are equal, so
* this interpolation of the full deck's own points is within 0.19 ps of every code (a code step is 1.2 ps
* at least). The full deck (bench delay) judges step, range, swing and DCD; this one only gives the
* model its table, at about a third of the simulated time.
* Stimulus: one 4 GHz pulse (125 ps high) a code, paired by count; each group of 1.68 ns is a warm-up
* pulse, four measured pulses 250 ps apart (c[1:0] = 0, 1, 2, 3), then 555 ps with no pulse. c[1:0]
* steps about 45 ps after a falling input edge has entered; c[5:2] about 360 ps after the group's last
* falling edge has entered (tb/blocks/dly_line.sp says why each edge then sees one code end to end).
* The strobe reaches the line as in the lane: dqs_rx's output stage drives the half byte's spine
* (spice/dqs_spine.sp), and the line measured is the victim's at its far tap (160 um), the three nearer
* taps each carrying a line's first inverter. The code bits pass copies of the spine, so each code step
* keeps its place against the strobe edges at the line's input at every corner (the spine takes 38 to
* 100 ps, from ff_cold to ss_wire2); the times below are at the spine's input.
* Time step 2.5 ps, as in tb/blocks/dly_line.sp.
.include spice/dly_line.sp
.include spice/dqs_spine.sp
.include spice/wire.sp
.csparam vdd_c = {vdd}
Vdd vdd 0 {vdd}
* DQS from dqs_rx, inverted by the output stage: input pulses rise at about 0.3 ns + 1.68 ns x group + 0.25 ns x i
* (i = 0 the warm-up); the pattern repeats every 1.68 ns, and a bench-only B source holds it idle after group 5
Vpat pat 0 pwl(0 {vdd} 100p {vdd} 133p 0 225p 0 258p {vdd} 350p {vdd} 383p 0 475p 0 508p {vdd}
+ 600p {vdd} 633p 0 725p 0 758p {vdd} 850p {vdd} 883p 0 975p 0 1008p {vdd} 1100p {vdd} 1133p 0 1225p 0
+ 1258p {vdd} 1680p {vdd}) td=200p r=0
Bsrc src 0 v = time < 8.6n ? v(pat) : v(vdd)
Rsrc src sg 100
Nrxn rx sg 0 0 nmos_lvt l=20n nfin=4
Nrxp rx sg vdd vdd pmos_lvt l=20n nfin=4
Cw_sg sg 0 {0.15f*wire_x}
Cw_rx rx 0 {0.15f*wire_x}
Xsp rx t1 t2 t3 in vdd 0 dqs_spine
* the nearer taps' lines: a line's first inverter (2 fins), as a dly_cell with its units off
Xt1 t1 0 vdd 0 vdd u1 vdd 0 dly_cell wa=0.34 wb=0.605 na=1 nb=2
Xt2 t2 0 vdd 0 vdd u2 vdd 0 dly_cell wa=0.34 wb=0.605 na=1 nb=2
Xt3 t3 0 vdd 0 vdd u3 vdd 0 dly_cell wa=0.34 wb=0.605 na=1 nb=2
* code from the logic's flops, 100 ohm, 20 ps edges: c0 and c1 step inside a group (repeating), c2..c5
* give c[5:2] = 0, 1, 2, 14, 15 group by group and then hold 15
Vc0 c0s 0 pwl(0 0 545p 0 578p {vdd} 795p {vdd} 828p 0 1045p 0 1078p {vdd} 1605p {vdd} 1638p 0 1680p 0) td=200p r=0
Vc1 c1s 0 pwl(0 0 795p 0 828p {vdd} 1605p {vdd} 1638p 0 1680p 0) td=200p r=0
Vc2 c2s 0 pwl(0 0 1805p 0 1838p {vdd} 3485p {vdd} 3518p 0 6845p 0 6878p {vdd})
Vc3 c3s 0 pwl(0 0 3485p 0 3518p {vdd})
Vc4 c4s 0 pwl(0 0 5165p 0 5198p {vdd})
Vc5 c5s 0 pwl(0 0 5165p 0 5198p {vdd})
Rc0 c0s c0r 100
Rc1 c1s c1r 100
Rc2 c2s c2r 100
Rc3 c3s c3r 100
Rc4 c4s c4r 100
Rc5 c5s c5r 100
Xsc0 c0r k01 k02 k03 c0 vdd 0 dqs_spine
Xsc1 c1r k11 k12 k13 c1 vdd 0 dqs_spine
Xsc2 c2r k21 k22 k23 c2 vdd 0 dqs_spine
Xsc3 c3r k31 k32 k33 c3 vdd 0 dqs_spine
Xsc4 c4r k41 k42 k43 c4 vdd 0 dqs_spine
Xsc5 c5r k51 k52 k53 c5 vdd 0 dqs_spine
X1 in c0 c1 c2 c3 c4 c5 out vdd 0 dly_line
* next stage: two slicers clocked by the line; input 10 mV over vref = VDDQ/4, so each decision is clean
Vref vr 0 {vddq/4}
Vsl vs 0 {vddq/4+10m}
Xs1 vs vr out q1 qb1 vdd 0 slicer
Xs2 vs vr out q2 qb2 vdd 0 slicer
Cw_out out 0 {0.15f*wire_x}
Cw_vr vr 0 {0.15f*wire_x}
Cw_vs vs 0 {0.15f*wire_x}
* the last measured pulse's falling edge enters the spine at 8.17 ns; up to about 0.7 ns in the spine and
* the line at ss_wire2
.tran 2.5p 9.05n 0 2.5p
.control
run
set wr_singlescale
set wr_vecnames
wrdata dly_table.txt v(in) v(out)
echo "dly_table_vdd_v = $&vdd_c"
echo "deck_done = 1"
.endc
.end
