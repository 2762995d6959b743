lane leaf: the clock's delay through the tree's last repeater and the slice's leaf, at the clkbufs' outputs
* One bench phase drives the repeater and the leaf, whose far end carries the lane's three clkbufs; an equal
* phase drives a clkbuf straight, as the lane had it before the leaf. Only phase 0 is timed; the others
* come straight from the bench.
.include bench/sources.sp
.include spice/wire.sp
.include tb/lane_nets.sp
.csparam vdd_c = {vdd}

Vd vdd 0 {vdd}
Xck ckb0 ckb1 ckb2 ckb3 0 clk4ph vhi={vdd}
Xrp ckb0 ckr0 vdd 0 lane_rep
Xlf ckr0 ck0 0 wire len=100 rum={m7_rum} cum={m7_cum} tracks=4
Xcb1 ck0 ckb1 ckb2 ckb3 a0 a1 a2 a3 vdd 0 @clkbuf@
Xcb2 ck0 ckb1 ckb2 ckb3 b0 b1 b2 b3 vdd 0 @clkbuf@
Xcb3 ck0 ckb1 ckb2 ckb3 c0 c1 c2 c3 vdd 0 @clkbuf@
* the reference
Xcs cks0 cks1 cks2 cks3 0 clk4ph vhi={vdd}
Xcbs cks0 cks1 cks2 cks3 s0 s1 s2 s3 vdd 0 @clkbuf@

.tran 0.5p @tstop@ 0 1p
.control
run
set wr_singlescale
set wr_vecnames
wrdata leaf.txt v(a0) v(s0)
echo "leaf_vdd = $&vdd_c"
echo "deck_done = 1"
.endc
.end
