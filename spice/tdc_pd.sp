* tdc_pd: bang-bang phase detector: mutex + metastability filter; done only from resolved outputs (DR-1)
* not built yet: ports fixed, devices to come
.subckt tdc_pd x y rstb outp outn done vdd vss
.ends tdc_pd
