* dly_line: level above: c[5:2] thermometer over 15 coarse cells of 4 LSB, c[1:0] on one fine cell (DR-7)
* not built yet: ports fixed, devices to come
.subckt dly_line in c0 c1 c2 c3 c4 c5 out vdd vss
.ends dly_line
