zqmodel_path: the comparator's input paths for the ZQ model: zq_mux's gate, tdcmp's chop switch and tdc_vco's filter
* Time constant of each input path from an ideal source to its ring's filter node, with the rings stopped
* (rstb low: act low, as between comparisons): 2 mV steps at 1 ns on the ZQ pad's source (vinp path, ring
* xvp) and on the VDDQ/2 reference (vinn path, ring xvn), which do not meet before the rings; tau is the time
* to 63.2 % of the step.
* The model (model/zq_cmp.sv) takes each path as one pole with R = tau / C. chop = 0, selmid = 0, rlo = rhi = 0.
* Figures:
*   path_tau_p_ns   vinp path (the pad's select gate, straight chop switch, filter), to 63.2 %
*   path_tau_n_ns   vinn path (the VDDQ/2 reference's select gate, chop switch, filter)
*   path_t90_p_ns, path_t90_n_ns   the same steps to 90 % (2.30 tau for one pole: the shape's check)
.include spice/tdcmp.sp
.csparam vddq_c = {vddq}
Vdd vdd 0 {vdd}
* ideal sources: the pad and mid at VDDQ/2, the references at their levels; 2 mV steps with 20 ps edges
Vzq zq 0 pwl(0 {vddq/2} 1n {vddq/2} 1.02n {vddq/2+2m})
Vmid mid 0 {vddq/2}
Vr1 r1 0 {vddq/4}
Vr2 r2 0 pwl(0 {vddq/2} 1n {vddq/2} 1.02n {vddq/2+2m})
Vr3 r3 0 {0.75*vddq}
* the logic's static levels through 100 ohm, as from its output cells (the selects low: vinp from the pad,
* vinn from VDDQ/2; clk low, chop low, rstb low); with ideal sources on the select inverters' gates the
* transient stopped at its start at ff_cold ("timestep too small" on the select inverter's output)
Vsel sel_s 0 0
Rsel sel_s sel 100
Vclk clk_s 0 0
Rclk clk_s clk 100
Vchop chop_s 0 0
Rchop chop_s chop 100
Vrst rst_s 0 0
Rrst rst_s rstb 100
X1 zq mid sel r1 r2 r3 sel sel vinp vinn vdd 0 zq_mux
Xc vinp vinn chop clk rstb outp clk_cn vdd 0 tdcmp
Cout outp 0 2f
Ccn clk_cn 0 10f
* nothing switches: steps up to 5 ps (the RC settles over nanoseconds; 16 ns holds 90 % at tau 3.5 ns). Hand
* runs at tt: tau 2.3821 ns with steps up to 5 and 10 ps; with 10 ps the start of the transient stopped at
* "timestep too small" at ff_cold (on the select's input, 80 ps into the run), and with 20 ps at tt.
.tran 2p 16n 0 5p
.control
run
let vp0 = vddq_c/2
let lp63 = vp0 + 0.632*2m
let lp90 = vp0 + 0.9*2m
meas tran tp63 when v(xc.xvp.vc)=lp63 rise=1 from=1.01n
meas tran tp90 when v(xc.xvp.vc)=lp90 rise=1 from=1.01n
meas tran tn63 when v(xc.xvn.vc)=lp63 rise=1 from=1.01n
meas tran tn90 when v(xc.xvn.vc)=lp90 rise=1 from=1.01n
let path_tau_p_ns = (tp63 - 1.01n)*1e9
let path_tau_n_ns = (tn63 - 1.01n)*1e9
let path_t90_p_ns = (tp90 - 1.01n)*1e9
let path_t90_n_ns = (tn90 - 1.01n)*1e9
echo "path_tau_p_ns = $&path_tau_p_ns"
echo "path_tau_n_ns = $&path_tau_n_ns"
echo "path_t90_p_ns = $&path_t90_p_ns"
echo "path_t90_n_ns = $&path_t90_n_ns"
echo "deck_done = 1"
.endc
.end
