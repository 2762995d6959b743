* tdc_vco: 3-stage current-starved ring; PMOS starving gated by vin through an R-C filter; runs while act is high
* not built yet: ports fixed, devices to come
.subckt tdc_vco vin act out vdd vss
.ends tdc_vco
