* div2: 2 GHz -> 1 GHz divider; rstb (active low) is retimed inside on ck so every lane leaves reset on the same 2 GHz edge
* not built yet: ports fixed, devices to come
.subckt div2 ck ckb rstb ck1g ck1gb vdd vss
.ends div2
