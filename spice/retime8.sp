* retime8: retimes the logic's 8-bit word on the lane's 1 GHz clock (ck = ck1g)
* not built yet: ports fixed, devices to come
.subckt retime8 d0 d1 d2 d3 d4 d5 d6 d7 ck q0 q1 q2 q3 q4 q5 q6 q7 vdd vss
.ends retime8
