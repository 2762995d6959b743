* mux4to1: quarter-rate 4:1: out = d_i in window ck_i & ck_(i+3), 125 ps each
* not built yet: ports fixed, devices to come
.subckt mux4to1 d0 d1 d2 d3 ck0 ck1 ck2 ck3 out vdd vss
.ends mux4to1
