* zq_replica: level above: PD replica leg on the ZQ pad; PU replica leg over a PD replica leg at mid
* not built yet: ports fixed, devices to come
.subckt zq_replica pdc0 pdc1 pdc2 pdc3 pdc4 pdc5 puc0 puc1 puc2 puc3 puc4 puc5 zq mid vdd vss vddq vssq
.ends zq_replica
