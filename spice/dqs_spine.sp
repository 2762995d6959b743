* dqs_spine: level above: the read strobe of one half byte, from dqs_rx's out to the four DQ slices' delay
* lines. dqs_buf in the DQS slice drives 160 um of M7 (4 tracks) with a second dqs_buf at 80 um; taps t1..t4
* at 40, 80, 120 and 160 um. The read gate runs beside it on a second instance. Non-inverting, so each
* delay line's input still idles low. Decks include this file and spice/wire.sp; dqs_buf is a leaf block.
* The repeater is there because 160 um in one run does not carry 4 GHz at wire_x = 2: its R C alone is
* 189 ps (R and C both double, and tracks do not change their product), and the far end swung only
* 0.14 to 0.50 V of 0.665 V at ss_wire2 even behind 128 fins. Each 80 um half is a quarter of that.
.subckt dqs_spine in t1 t2 t3 t4 vdd vss
Xbuf in s0 vdd vss dqs_buf
Xw1 s0 t1 vss wire len=40 rum={m7_rum} cum={m7_cum} tracks=4
Xw2 t1 t2 vss wire len=40 rum={m7_rum} cum={m7_cum} tracks=4
* repeater at the 80 um tap
Xrep t2 s1 vdd vss dqs_buf
Xw3 s1 t3 vss wire len=40 rum={m7_rum} cum={m7_cum} tracks=4
Xw4 t3 t4 vss wire len=40 rum={m7_rum} cum={m7_cum} tracks=4
.ends dqs_spine
