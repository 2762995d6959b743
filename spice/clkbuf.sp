* clkbuf: 4-phase 2 GHz clock buffer of one lane: ci* from the slice's clock spine, co* to ser8to4, mux4to1 and div2
* not built yet: ports fixed, devices to come
.subckt clkbuf ci0 ci1 ci2 ci3 co0 co1 co2 co3 vdd vss
.ends clkbuf
