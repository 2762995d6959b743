zq_mux: every select in turn, residual 8 ns after each select edge and static error at the end of each window
.csparam vddq_c = {vddq}
Vdd vdd 0 {vdd}
Vq vddq 0 {vddq}
* the references: the real divider
Xref r1 r2 r3 vddq 0 vref
* ZQ pad: 120 ohm Thevenin (240 ohm RZQ against the PD replica near balance) with pad and ESD 200 fF;
* mid: 120 ohm Thevenin (PU replica over PD replica). 0.6 and 0.4 VDDQ, so every select makes a 100 mV step.
Vzq zq_src 0 {0.6*vddq}
Rzq zq_src zq 120
Czq zq 0 {200f*cfac}
Vmid mid_src 0 {0.4*vddq}
Rmid mid_src mid 120
Cmid mid 0 10f
* selects from the logic's kit buffers: 100 ohm, 30 ps edges
Vsm sm_src 0 pwl(0 0 10n 0 10.03n {vdd} 50n {vdd} 50.03n 0)
Rsm sm_src selmid 100
Vsl sl_src 0 pwl(0 0 20n 0 20.03n {vdd} 30n {vdd} 30.03n 0)
Rsl sl_src rlo 100
Vsh sh_src 0 pwl(0 0 30n 0 30.03n {vdd} 40n {vdd} 40.03n 0)
Rsh sh_src rhi 100
X1 zq mid selmid r1 r2 r3 rlo rhi vinp vinn vdd 0 zq_mux
* next stage: each tdcmp input is a chop switch (about 2 fF of diffusion) ahead of the VCO's input
* filter (about 5 kohm and 100 fF); a stand-in until tdcmp is built
Cchp vinp 0 2f
Rfp vinp fp 5k
Cfp fp 0 100f
Cchn vinn 0 2f
Rfn vinn fn 5k
Cfn fn 0 100f
.tran 2p 60n
.control
run
* residual 8 ns after each select edge, against the selected source at the end of its window: a select
* changes on CLK_CN, at the latest about 11 ns into a step, and the next comparison starts at 20 ns.
* (Most of it is the reference tap recovering from the charge that the comparator's filter takes.)
meas tran p_mid find v(vinp) at=18n
meas tran s_mid find v(mid) at=19.9n
meas tran n_r1 find v(vinn) at=28n
meas tran s_r1 find v(r1) at=29.9n
meas tran n_r3 find v(vinn) at=38n
meas tran s_r3 find v(r3) at=39.9n
meas tran n_r2 find v(vinn) at=48n
meas tran s_r2 find v(r2) at=49.9n
meas tran p_zq find v(vinp) at=58n
meas tran s_zq find v(zq) at=59.9n
* static: the output at the end of each window (0.1 ns before the next select), off-gate leakage
meas tran e_mid find v(vinp) at=19.9n
meas tran e_r1 find v(vinn) at=29.9n
meas tran e_r3 find v(vinn) at=39.9n
meas tran e_r2 find v(vinn) at=49.9n
meas tran e_zq find v(vinp) at=59.9n
let res = vector(5)
let res[0] = abs(p_mid - s_mid)
let res[1] = abs(n_r1 - s_r1)
let res[2] = abs(n_r3 - s_r3)
let res[3] = abs(n_r2 - s_r2)
let res[4] = abs(p_zq - s_zq)
let st = vector(5)
let st[0] = abs(e_mid - s_mid)
let st[1] = abs(e_r1 - s_r1)
let st[2] = abs(e_r3 - s_r3)
let st[3] = abs(e_r2 - s_r2)
let st[4] = abs(e_zq - s_zq)
let zq_mux_resid_8ns_mv = 1e3*vecmax(res)
let zq_mux_static_uv = 1e6*vecmax(st)
echo "zq_mux_resid_8ns_mv = $&zq_mux_resid_8ns_mv"
echo "zq_mux_static_uv = $&zq_mux_static_uv"
echo "deck_done = 1"
.endc
.end
