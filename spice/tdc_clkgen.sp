* tdc_clkgen: ACT on the ZQ step clock edge, ACT_RST on done, CLK_CN after outp has settled (DR-1)
* not built yet: ports fixed, devices to come
.subckt tdc_clkgen clk done rstb act clk_cn vdd vss
.ends tdc_clkgen
