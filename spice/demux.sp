* demux: 1:4 of one slicer's output in the DQS domain; dividers held in reset while rst is high (DQS gate closed); ckd the divided clock
* not built yet: ports fixed, devices to come
.subckt demux q ck rst d0 d1 d2 d3 ckd vdd vss
.ends demux
