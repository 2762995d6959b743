read_bundle: one DQ slice's read return, the demux pair's byte and the odd demux's ckd over 400 um to deser
* The demuxes' sources: 4 GHz strobe through 100 ohm with 20 ps edges, slicer output 40 ps after its
* demux's rising edge. Patterns A 1011 0100, B 1100 0011, so every output bit changes at every load.
* deser writes on wclk's rise, which is b_ckd's fall at the far end.
* The tracks' coupling to each other is not modelled: all of a track's capacitance goes to ground.
.include spice/wire.sp
.csparam vdd_c = {vdd}

* Bundle repeater, non-inverting. 2+2 fins: a small load on the demux's 2-fin output inverters. 8 N and
* 10 P fins: a segment is 17.2 fF and 1930 ohm at wire_x = 1, so the wire sets the edge.
.subckt bundle_rep a y vdd vss
Np1 x a vdd vdd pmos_lvt l=20n nfin=2
Nn1 x a vss vss nmos_lvt l=20n nfin=2
Np2 y x vdd vdd pmos_lvt l=20n nfin=10
Nn2 y x vss vss nmos_lvt l=20n nfin=8
Cw x vss {0.15f*wire_x}
.ends bundle_rep

* One net of the bundle, near end to far end
.subckt bundle_net near far vdd vss
X0 near r0 vdd vss bundle_rep
Xw1 r0 s1 vss wire len=100 rum={m5_rum} cum={m5_cum} tracks=1
X1 s1 r1 vdd vss bundle_rep
Xw2 r1 s2 vss wire len=100 rum={m5_rum} cum={m5_cum} tracks=1
X2 s2 r2 vdd vss bundle_rep
Xw3 r2 s3 vss wire len=100 rum={m5_rum} cum={m5_cum} tracks=1
X3 s3 r3 vdd vss bundle_rep
Xw4 r3 far vss wire len=100 rum={m5_rum} cum={m5_cum} tracks=1
.ends bundle_net

Vdd vdd 0 {vdd}
.param th = 16.67p
* strobe and reset
Vcka cka_s 0 pulse(0 {vdd} {300p-th} {2*th} {2*th} {125p-2*th} 250p)
Vckb ckb_s 0 pulse({vdd} 0 {300p-th} {2*th} {2*th} {125p-2*th} 250p)
Vrst rst_s 0 pwl(0 {vdd} {100p-th} {vdd} {100p+th} 0)
Rcka cka_s cka 100
Rckb ckb_s ckb 100
Rrst rst_s rst 100
* the slicers' outputs
Vqa qa_s 0 pwl(0.0p 0 323.3p 0 356.7p {vdd} 573.3p {vdd} 606.7p 0 823.3p 0 856.7p {vdd} 1323.3p {vdd}
+ 1356.7p 0 1573.3p 0 1606.7p {vdd} 1823.3p {vdd} 1856.7p 0 2323.3p 0 2356.7p {vdd} 2573.3p {vdd} 2606.7p 0
+ 2823.3p 0 2856.7p {vdd} 3323.3p {vdd} 3356.7p 0 3573.3p 0 3606.7p {vdd} 3823.3p {vdd} 3856.7p 0 4323.3p 0
+ 4356.7p {vdd} 4573.3p {vdd} 4606.7p 0 4823.3p 0 4856.7p {vdd} 5323.3p {vdd} 5356.7p 0)
Vqb qb_s 0 pwl(0.0p 0 448.3p 0 481.7p {vdd} 948.3p {vdd} 981.7p 0 1948.3p 0 1981.7p {vdd} 2948.3p {vdd}
+ 2981.7p 0 3948.3p 0 3981.7p {vdd} 4948.3p {vdd} 4981.7p 0)
Rqa qa_s qa 100
Rqb qb_s qb 100

Xdma qa cka rst a0 a1 a2 a3 a_ckd vdd 0 demux
Xdmb qb ckb rst b0 b1 b2 b3 b_ckd vdd 0 demux
* a_ckd stays in the slice: 1 fF, a few gates
Cl_ak a_ckd 0 1f

Xn0 a0 fa0 vdd 0 bundle_net
Xn1 a1 fa1 vdd 0 bundle_net
Xn2 a2 fa2 vdd 0 bundle_net
Xn3 a3 fa3 vdd 0 bundle_net
Xn4 b0 fb0 vdd 0 bundle_net
Xn5 b1 fb1 vdd 0 bundle_net
Xn6 b2 fb2 vdd 0 bundle_net
Xn7 b3 fb3 vdd 0 bundle_net
Xnk b_ckd fck vdd 0 bundle_net

* deser's clock: wclk = not b_ckd (4+4 fins), then the flops' clock pair (8+8 fins each: eight flops, 64 fins of gates)
Nwp wclk fck vdd vdd pmos_lvt l=20n nfin=4
Nwn wclk fck 0 0 nmos_lvt l=20n nfin=4
Nwbp wclkb wclk vdd vdd pmos_lvt l=20n nfin=8
Nwbn wclkb wclk 0 0 nmos_lvt l=20n nfin=8
Nwcp wclkd wclkb vdd vdd pmos_lvt l=20n nfin=8
Nwcn wclkd wclkb 0 0 nmos_lvt l=20n nfin=8
Xf0 fa0 qa0 qan0 wclkd wclkb vdd 0 demux_dff
Xf1 fa1 qa1 qan1 wclkd wclkb vdd 0 demux_dff
Xf2 fa2 qa2 qan2 wclkd wclkb vdd 0 demux_dff
Xf3 fa3 qa3 qan3 wclkd wclkb vdd 0 demux_dff
Xf4 fb0 qb0 qbn0 wclkd wclkb vdd 0 demux_dff
Xf5 fb1 qb1 qbn1 wclkd wclkb vdd 0 demux_dff
Xf6 fb2 qb2 qbn2 wclkd wclkb vdd 0 demux_dff
Xf7 fb3 qb3 qbn3 wclkd wclkb vdd 0 demux_dff
Cw_qa qa 0 {0.15f*wire_x}
Cw_qb qb 0 {0.15f*wire_x}
Cw_cka cka 0 {0.15f*wire_x}
Cw_ckb ckb 0 {0.15f*wire_x}
Cw_rst rst 0 {0.15f*wire_x}
Cw_wclk wclk 0 {0.15f*wire_x}
Cw_wclkb wclkb 0 {1f*wire_x}
Cw_wclkd wclkd 0 {1f*wire_x}

.tran 1p 5.3n 0 2p
.control
run
set wr_singlescale
set wr_vecnames
wrdata read_bundle.txt v(a0) v(a1) v(a2) v(a3) v(b0) v(b1) v(b2) v(b3) v(b_ckd)
+ v(fa0) v(fa1) v(fa2) v(fa3) v(fb0) v(fb1) v(fb2) v(fb3) v(fck)
echo "read_bundle_vdd_v = $&vdd_c"
echo "deck_done = 1"
.endc
.end
