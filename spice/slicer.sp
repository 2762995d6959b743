* slicer: PMOS-input StrongARM against vref (VDDQ/4) + SR latch, clocked at 4 GHz
* not built yet: ports fixed, devices to come
.subckt slicer in vref ck q qb vdd vss
.ends slicer
