* tdcmp: level above: chop switches ahead of the filter capacitors (DR-3), 2 x tdc_vco, tdc_pd, tdc_clkgen
* not built yet: ports fixed, devices to come
.subckt tdcmp vinp vinn chop clk rstb outp clk_cn vdd vss
.ends tdcmp
