* dly_cell: switched-load delay cell, non-inverting: two equal inverters in -> x -> out.
* Two load units, a and b. Each unit is one capacitor on x and an equal one on out, with its bottom
* plate switched to a rail: on x (high while DQS idles low) by a PMOS to vdd, gate active low (sab,
* sbb); on out (low while idle) by an NMOS to vss, gate active high (sa, sb).
* - x and out move in opposite senses, so a unit slows a rising and a falling input edge by about the
*   same time (one node's fall plus the other's rise).
* - Each switch has its source on a rail, so it is fully on at any level of x or out.
* - A rising input edge moves both nodes away from their idle levels, which pushes each plate off its
*   rail against a switch in its normal bias; a falling edge pushes the plates beyond the rails, where
*   the switches are overdriven. Equal switches made a unit slow the falling edge more (4.8 ps of
*   duty-cycle distortion at code 60, ss_wire2); PMOS switches of twice the NMOS fins take most of it
*   out, and dly_line's output stage cancels the rest.
* - An off unit's bottom plate leaks to the rail that its node idles at, so the capacitor holds no
*   charge: the plate follows its node inside the rails and never turns its switch on backwards.
*   The delay then does not depend on how long DQS has idled, and turning a unit on while idle moves
*   nothing (no glitch). This needs `in` low while DQS idles.
* wa, wb scale a unit's capacitors and na, nb set its NMOS switches' fins (the PMOS have twice):
* 1 and 4 for a coarse unit of 4 LSB (2 LSB on each node); dly_line's fine cell sets its 1 and 2 LSB
* units with them.
.subckt dly_cell in sa sab sb sbb out vdd vss wa=1 wb=1 na=4 nb=4
* 2-fin inverters: about 4 ps a stage at tt with the cell's fixed load; each switched fF adds about 6.5 ps
Nn1 x in vss vss nmos_lvt l=20n nfin=2
Np1 x in vdd vdd pmos_lvt l=20n nfin=2
Nn2 out x vss vss nmos_lvt l=20n nfin=2
Np2 out x vdd vdd pmos_lvt l=20n nfin=2
* unit a: 1.15 fF a node gives 2 LSB on each of x and out: the range clears 125 ps at ff_cold by 14%,
* and the largest step stays under 8 ps at ss_hot
Cax x bax {wa*1.15f*cfac}
Cao out bao {wa*1.15f*cfac}
* unit a switches: 4 fins NMOS (8 PMOS, see above) for a coarse unit, R-C about 1 ps, well inside the 15 to
* 40 ps edges of x and out
Nsax bax sab vdd vdd pmos_lvt l=20n nfin={2*na}
Nsao bao sa vss vss nmos_lvt l=20n nfin={na}
* unit b: the same as unit a
Cbx x bbx {wb*1.15f*cfac}
Cbo out bbo {wb*1.15f*cfac}
Nsbx bbx sbb vdd vdd pmos_lvt l=20n nfin={2*nb}
Nsbo bbo sb vss vss nmos_lvt l=20n nfin={nb}
* estimated wire load on each local net
Cw_x x vss {0.15f*wire_x}
Cw_out out vss {0.15f*wire_x}
Cw_bax bax vss {0.15f*wire_x}
Cw_bao bao vss {0.15f*wire_x}
Cw_bbx bbx vss {0.15f*wire_x}
Cw_bbo bbo vss {0.15f*wire_x}
.ends dly_cell
