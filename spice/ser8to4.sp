* ser8to4: 2:1 x4 at 1 GHz; q_i = d_i then d_(i+4), each retimed on ck_(i+2) (DR-5)
* not built yet: ports fixed, devices to come
.subckt ser8to4 d0 d1 d2 d3 d4 d5 d6 d7 ck1g ck1gb ck0 ck1 ck2 ck3 q0 q1 q2 q3 vdd vss
.ends ser8to4
