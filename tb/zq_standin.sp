* tdcmp_standin: bench-only behavioural stand-in of the comparator tdcmp, same ports and senses, used by
* tb/zq.py only while spice/tdcmp.sp says "not built yet" on its first line.
*   Inputs: each through 1.2 kohm into 200 fF (the comparator's input filter), chop swapping them ahead.
*   clk rising: decision t_dec = 6 ns later, outp = 1 when the filtered vinp (vinn with chop = 1) is the higher;
*   outp holds until the next decision. clk_cn rises 1 ns after outp and falls with clk (high for 3 ns).
*   rstb low holds outp and clk_cn low. No kickback, no noise, no offset: an ideal threshold.
.subckt tdcmp_standin vinp vinn chop clk rstb outp clk_cn vdd vss
* input filter, as the comparator's
Rfp vinp fp {1.2k*rfac}
Cfp fp vss {200f*cfac}
Rfn vinn fn {1.2k*rfac}
Cfn fn vss {200f*cfac}
* the chopped difference, in volts: positive when the comparator is to say outp = 1
Bdiff dv vss V = v(chop,vss) > v(vdd,vss)/2 ? v(fn,vss) - v(fp,vss) : v(fp,vss) - v(fn,vss)
acmp [%v(dv)] [dec] cmp_sign
.model cmp_sign adc_bridge in_low=0 in_high=0 rise_delay=1e-12 fall_delay=1e-12
actl [clk rstb] [dclk drstb] cmp_adc
.model cmp_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12
* decision 6 ns after the clock edge, CLK_CN 7 ns after it
adly6 dclk dclk6 dly6
.model dly6 d_buffer rise_delay=6e-9 fall_delay=6e-9
adly7 dclk dclk7 dly7
.model dly7 d_buffer rise_delay=7e-9 fall_delay=7e-9
ainv drstb drst dinv
.model dinv d_inverter rise_delay=1e-12 fall_delay=1e-12
aff dec dclk6 NULL drst dout NULL dff_cmp
.model dff_cmp d_dff ic=0 clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12
aand [dclk dclk7 drstb] dcn and3
.model and3 d_and rise_delay=1e-12 fall_delay=1e-12
aout [dout dcn] [outp clk_cn] cmp_dac
.model cmp_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=20p t_fall=20p
.ends tdcmp_standin
