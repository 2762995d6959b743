dly_line: delay at all 64 codes, both edges, on a 4 GHz DQS pulse train; output swing and duty-cycle distortion
* Driver: dqs_rx's output stage, a 3+3 fin inverter, fed through 100 ohm with 20 ps (20-80%) edges.
* Load: the real next stage, two slicers' clock inputs (their input 10 mV over vref = VDDQ/4).
* Stimulus: one transient with the code stepped 0, 1, ..., 63, one 4 GHz pulse (125 ps high) a code,
* paired by count (the k-th rising input edge with the k-th rising output edge), as up to three
* pulses are in the line at once. tb/blocks/dly_line.py reduces the waveforms.
*   16 groups of 1.68 ns, one for each value of c[5:2]: a warm-up pulse, four measured pulses 250 ps
*   apart (c[1:0] = 0, 1, 2, 3), then 555 ps with no pulse. Every measured pulse thus follows
*   another pulse by 125 ps, as in a DQS burst (after a long idle the first rising edge is 2.9 ps
*   slower at ss_hot, code 60: the loaded nodes have not quite settled 125 ps after an edge).
*   c[1:0] steps about 45 ps after a falling input edge has entered, when the fine cell at the input
*   has settled; the next edge enters about 80 ps later. c[5:2] steps about 360 ps after the group's
*   last falling edge has entered, by when that edge has passed the unit that turns on (at worst the
*   whole line at code 3 or 7, 278 ps at ss_wire2: dly_line puts the last units to turn on nearest
*   its input). So each measured edge sees one code from end to end: at ss_wire2 the code-0-to-60
*   span agrees within 0.2 ps with runs at a fixed code.
* Time step 2.5 ps (the CPU limit of the bench): against 0.5 ps at ss_hot it makes the delay at code 0
* 1.1 ps long and the code-0-to-60 span 0.7 ps short; the edges inside the line take 15 to 40 ps.
.include spice/dly_line.sp
.csparam vdd_c = {vdd}
Vdd vdd 0 {vdd}
* DQS from dqs_rx, inverted by the output stage: input pulses rise at about 0.3 ns + 1.68 ns x group + 0.25 ns x i
* (i = 0 the warm-up); the pattern repeats every 1.68 ns, and a bench-only B source holds it idle after group 16
Vpat pat 0 pwl(0 {vdd} 100p {vdd} 133p 0 225p 0 258p {vdd} 350p {vdd} 383p 0 475p 0 508p {vdd}
+ 600p {vdd} 633p 0 725p 0 758p {vdd} 850p {vdd} 883p 0 975p 0 1008p {vdd} 1100p {vdd} 1133p 0 1225p 0
+ 1258p {vdd} 1680p {vdd}) td=200p r=0
Bsrc src 0 v = time < 27.08n ? v(pat) : v(vdd)
Rsrc src sg 100
Nrxn in sg 0 0 nmos_lvt l=20n nfin=3
Nrxp in sg vdd vdd pmos_lvt l=20n nfin=3
Cw_sg sg 0 {0.15f*wire_x}
Cw_in in 0 {0.15f*wire_x}
* code from the logic's flops, 100 ohm, 20 ps edges: c0 and c1 step inside a group (repeating), c2..c5
* count the groups and then hold 15, so that no unit moves while the last pulses are in the line
Vc0 c0s 0 pwl(0 0 545p 0 578p {vdd} 795p {vdd} 828p 0 1045p 0 1078p {vdd} 1605p {vdd} 1638p 0 1680p 0) td=200p r=0
Vc1 c1s 0 pwl(0 0 795p 0 828p {vdd} 1605p {vdd} 1638p 0 1680p 0) td=200p r=0
Vc2 c2s 0 pwl(0 0 1805p 0 1838p {vdd} 3485p {vdd} 3518p 0 5165p 0 5198p {vdd} 6845p {vdd} 6878p 0 8525p 0
+ 8558p {vdd} 10205p {vdd} 10238p 0 11885p 0 11918p {vdd} 13565p {vdd} 13598p 0 15245p 0 15278p {vdd}
+ 16925p {vdd} 16958p 0 18605p 0 18638p {vdd} 20285p {vdd} 20318p 0 21965p 0 21998p {vdd} 23645p {vdd}
+ 23678p 0 25325p 0 25358p {vdd})
Vc3 c3s 0 pwl(0 0 3485p 0 3518p {vdd} 6845p {vdd} 6878p 0 10205p 0 10238p {vdd} 13565p {vdd} 13598p 0
+ 16925p 0 16958p {vdd} 20285p {vdd} 20318p 0 23645p 0 23678p {vdd})
Vc4 c4s 0 pwl(0 0 6845p 0 6878p {vdd} 13565p {vdd} 13598p 0 20285p 0 20318p {vdd})
Vc5 c5s 0 pwl(0 0 13565p 0 13598p {vdd})
Rc0 c0s c0 100
Rc1 c1s c1 100
Rc2 c2s c2 100
Rc3 c3s c3 100
Rc4 c4s c4 100
Rc5 c5s c5 100
X1 in c0 c1 c2 c3 c4 c5 out vdd 0 dly_line
* next stage: two slicers clocked by the line; input 10 mV over vref = VDDQ/4, so each decision is clean
Vref vr 0 {vddq/4}
Vsl vs 0 {vddq/4+10m}
Xs1 vs vr out q1 qb1 vdd 0 slicer
Xs2 vs vr out q2 qb2 vdd 0 slicer
Cw_out out 0 {0.15f*wire_x}
Cw_vr vr 0 {0.15f*wire_x}
Cw_vs vs 0 {0.15f*wire_x}
* the last measured pulse's falling edge enters at 26.65 ns; up to about 0.7 ns in the line at ss_wire2
.tran 2.5p 27.4n 0 2.5p
.control
run
set wr_singlescale
set wr_vecnames
wrdata dly_line.txt v(in) v(out)
echo "dly_vdd_v = $&vdd_c"
echo "deck_done = 1"
.endc
.end
