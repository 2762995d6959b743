* vref: VDDQ/4, VDDQ/2 and 3 VDDQ/4 from one divider of four equal resistors.
* The ratio does not depend on rfac; the taps feed comparator and slicer gates only.
.subckt vref vref1 vref2 vref3 vddq vssq
* 4 x 2.5 kohm: 50 uA from VDDQ at 0.5 V; Thevenin 1.9 kohm at vref2, about 15 ns to settle within 1% with the taps' caps at ss (limit 40 ns)
R4 vddq vref3 {2.5k*rfac}
R3 vref3 vref2 {2.5k*rfac}
R2 vref2 vref1 {2.5k*rfac}
R1 vref1 vssq {2.5k*rfac}
* 0.5 pF on each tap to VSSQ: holds a kickback of 2 fC to 4 mV
C1 vref1 vssq {0.5p*cfac}
C2 vref2 vssq {0.5p*cfac}
C3 vref3 vssq {0.5p*cfac}
* estimated wire load on each local net
Cw1 vref1 vssq {0.15f*wire_x}
Cw2 vref2 vssq {0.15f*wire_x}
Cw3 vref3 vssq {0.15f*wire_x}
.ends vref
