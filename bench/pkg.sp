* pkg: bench-only package and on-die decoupling of the I/O (VDDQ/VSSQ) and core (VDD/VSS) supplies
* shared by the slice's sixteen DQ drivers, two DQS pairs and their logic.
*   VDDQ and VSSQ: each 0.25 nH + 20 mohm from the board; on die 8 nF + 0.25 ohm VDDQ-VSSQ (DR-10).
*   VDD and VSS:   each 0.25 nH + 20 mohm from the board; on die 4 nF + 0.25 ohm VDD-VSS.
* Loop resonance of the I/O supply: 1 / (2 pi sqrt(0.5 nH x 8 nF)) = 80 MHz; characteristic impedance
* sqrt(0.5 nH / 8 nF) = 0.25 ohm, damped by the 0.25 ohm in series with the decap (Q below 1), so the
* impedance seen from the die peaks at 0.32 ohm, near 100 MHz (check_pkg at tt). The core supply
* (0.5 nH, 4 nF: 113 MHz, 0.35 ohm) peaks at 0.54 ohm near 120 MHz. The on-die decap and its series
* resistance spread with cfac and rfac; package and board do not.
* The package has no path from the die's rails to the board's ground but these leads, and the channel
* returns to the board's ground: the data current of the sixteen drivers returns through them, so the
* die's VDDQ and VSSQ move together against the board (common mode) as well as against each other.
* Ports: the board's supplies (vddq_b vssq_b vdd_b vss_b) and the die's (vddq vssq vdd vss).
.subckt pkg vddq_b vssq_b vdd_b vss_b vddq vssq vdd vss
* I/O supply: package lead and bond of each rail
Lq vddq_b q1 0.25n
Rq q1 vddq 20m
Lqs vssq_b q2 0.25n
Rqs q2 vssq 20m
* on-die I/O decap, 8 nF (DR-10: 2 nF peaked at 1.4 ohm), with its 0.25 ohm series resistance
Cdq vddq q3 {8n*cfac}
Rdq q3 vssq {0.25*rfac}
* core supply, the same package, 4 nF on die
Ld vdd_b d1 0.25n
Rd d1 vdd 20m
Lds vss_b d2 0.25n
Rds d2 vss 20m
Cdd vdd d3 {4n*cfac}
Rdd d3 vss {0.25*rfac}
.ends pkg
