* dly_line: 6-bit switched-load DQS delay line, non-inverting; one per DQ bit on read (after dqs_rx),
* one on write DQS ahead of its pre-driver. `in` idles low (see dly_cell). Code c5..c0 from the logic
* at full-swing VDD levels, changed only while DQS idles.
*
* Delay = fixed part + code x LSB (LSB 3.6 ps at tt, 2.3 ps at ff_cold, 5.7 ps at ss_hot). c[5:2] is
* decoded to a thermometer t1..t15 that turns on 15 coarse units of 4 LSB; c1 and c0 turn on the fine
* cell's units of 2 and 1 LSB. Units only ever add as the code rises, so the line is monotonic by
* construction, and no node carries more than 4 LSB (DR-7): a coarse unit puts 2 LSB on each of two
* nodes, and each coarse cell holds two units.
*
*   in -> input stage -> [fine cell: c0, c1] -> [cell 8: t15, off] -> [cell 7: t13, t14] -> ...
*      -> [cell 1: t1, t2] -> output buffer -> out
*
* Decode of c[5:2]: with tp_m = (c5 c4 c3 >= m), the 3-bit thermometer,
*   t(2m) = tp_m and t(2m+1) = tp_(m+1) | (tp_m & c2)   (tp_0 = 1, tp_8 = 0).
* Cell j holds t(2j-1) on its unit a and t(2j) = tp_j on its unit b; cell 8's unit b stays off, so
* all eight coarse cells are the same circuit with the same fixed delay. The first level gives the
* complements np_m = !tp_m; unit b takes tp_m through an inverter (and np_m for its PMOS switch);
* unit a is one OAI21 of complements, t(2j-1) = !((np_(j-1) | nc2) & np_j), and an inverter.
.subckt dly_line in c0 c1 c2 c3 c4 c5 out vdd vss

* ---- the line ----
* input stage: two 2-fin inverters, so the fine cell always sees an edge like the one a cell gives the
* next. Fed straight from the read strobe's spine (spice/dqs_spine.sp, 52 to 57 ps 20-80% at ss_wire2),
* the fine cell's units took 4/3 of their weight and code 4 came out no later than code 3
Nni1 ia in vss vss nmos_lvt l=20n nfin=2
Npi1 ia in vdd vdd pmos_lvt l=20n nfin=2
Nni2 ib ia vss vss nmos_lvt l=20n nfin=2
Npi2 ib ia vdd vdd pmos_lvt l=20n nfin=2
* fine cell: unit a 1 LSB on c0, unit b 2 LSB on c1. Weights 0.34 and 0.605 of a coarse unit, not 0.25
* and 0.5: the plate's fixed parasitics (switch junction, wire) take a larger share of a small
* capacitor; set from the bench so that the steps into and out of the fine range match at ss_hot
Xf ib c0 c0b c1 c1b o0 vdd vss dly_cell wa=0.34 wb=0.605 na=1 nb=2
* coarse cells, two units of 4 LSB each, the last units to turn on nearest the input: ahead of a unit
* that turns on there are only off units, so an edge that has entered clears it soon, and a code can
* step between pulses (tb/blocks/dly_line.sp steps it so)
* the sixteenth unit stays off (switch gates at their off rails): cell 8 keeps the others' fixed load
X8 o0 sa8 sab8 vss vdd o1 vdd vss dly_cell
X7 o1 sa7 sab7 sb7 np7 o2 vdd vss dly_cell
X6 o2 sa6 sab6 sb6 np6 o3 vdd vss dly_cell
X5 o3 sa5 sab5 sb5 np5 o4 vdd vss dly_cell
* unit b of cell 4 is tp_4 = c5 itself
X4 o4 sa4 sab4 c5 np4 o5 vdd vss dly_cell
X3 o5 sa3 sab3 sb3 np3 o6 vdd vss dly_cell
X2 o6 sa2 sab2 sb2 np2 o7 vdd vss dly_cell
X1 o7 sa1 sab1 sb1 np1 o8 vdd vss dly_cell
* output buffer: 2 fins, then 4 fins into the next stage (two slicer clock inputs, or a pre-driver
* input). The last PMOS has 3 fins: its rising edge lags by 1 to 2 ps, which keeps the line's
* duty-cycle distortion (the loaded units slow falling edges a little more, see dly_cell) near zero
* over the code range: -0.2 to +1.9 ps at ss_wire2, codes 0 to 60, with the input stage
Nnq1 ob o8 vss vss nmos_lvt l=20n nfin=2
Npq1 ob o8 vdd vdd pmos_lvt l=20n nfin=2
Nnq2 out ob vss vss nmos_lvt l=20n nfin=4
Npq2 out ob vdd vdd pmos_lvt l=20n nfin=3

* ---- decode; static while DQS idles, so every gate is 1 fin a side: a code settles in tens of ps ----
* complements of c0 and c1 for the fine cell's PMOS switches, 1-fin inverters
Nnc0 c0b c0 vss vss nmos_lvt l=20n nfin=1
Npc0 c0b c0 vdd vdd pmos_lvt l=20n nfin=1
Nnc1 c1b c1 vss vss nmos_lvt l=20n nfin=1
Npc1 c1b c1 vdd vdd pmos_lvt l=20n nfin=1
* np1 = !(c5 | c4 | c3): NOR3, 1 fin
Nn1a np1 c5 vss vss nmos_lvt l=20n nfin=1
Nn1b np1 c4 vss vss nmos_lvt l=20n nfin=1
Nn1c np1 c3 vss vss nmos_lvt l=20n nfin=1
Np1a p1a c5 vdd vdd pmos_lvt l=20n nfin=1
Np1b p1b c4 p1a vdd pmos_lvt l=20n nfin=1
Np1c np1 c3 p1b vdd pmos_lvt l=20n nfin=1
* np2 = !(c5 | c4): NOR2, 1 fin
Nn2a np2 c5 vss vss nmos_lvt l=20n nfin=1
Nn2b np2 c4 vss vss nmos_lvt l=20n nfin=1
Np2a p2a c5 vdd vdd pmos_lvt l=20n nfin=1
Np2b np2 c4 p2a vdd pmos_lvt l=20n nfin=1
* np3 = !(c5 | c4 & c3): AOI21, 1 fin
Nn3a np3 c5 vss vss nmos_lvt l=20n nfin=1
Nn3b np3 c4 n3b vss nmos_lvt l=20n nfin=1
Nn3c n3b c3 vss vss nmos_lvt l=20n nfin=1
Np3a p3a c5 vdd vdd pmos_lvt l=20n nfin=1
Np3b np3 c4 p3a vdd pmos_lvt l=20n nfin=1
Np3c np3 c3 p3a vdd pmos_lvt l=20n nfin=1
* np4 = !c5: inverter, 1 fin
Nn4 np4 c5 vss vss nmos_lvt l=20n nfin=1
Np4 np4 c5 vdd vdd pmos_lvt l=20n nfin=1
* np5 = !(c5 & (c4 | c3)): OAI21, 1 fin
Nn5a n5a c5 vss vss nmos_lvt l=20n nfin=1
Nn5b np5 c4 n5a vss nmos_lvt l=20n nfin=1
Nn5c np5 c3 n5a vss nmos_lvt l=20n nfin=1
Np5a np5 c5 vdd vdd pmos_lvt l=20n nfin=1
Np5b p5b c4 vdd vdd pmos_lvt l=20n nfin=1
Np5c np5 c3 p5b vdd pmos_lvt l=20n nfin=1
* np6 = !(c5 & c4): NAND2, 1 fin
Nn6a n6a c5 vss vss nmos_lvt l=20n nfin=1
Nn6b np6 c4 n6a vss nmos_lvt l=20n nfin=1
Np6a np6 c5 vdd vdd pmos_lvt l=20n nfin=1
Np6b np6 c4 vdd vdd pmos_lvt l=20n nfin=1
* np7 = !(c5 & c4 & c3): NAND3, 1 fin
Nn7a n7a c5 vss vss nmos_lvt l=20n nfin=1
Nn7b n7b c4 n7a vss nmos_lvt l=20n nfin=1
Nn7c np7 c3 n7b vss nmos_lvt l=20n nfin=1
Np7a np7 c5 vdd vdd pmos_lvt l=20n nfin=1
Np7b np7 c4 vdd vdd pmos_lvt l=20n nfin=1
Np7c np7 c3 vdd vdd pmos_lvt l=20n nfin=1
* nc2 = !c2: inverter, 1 fin
Nnc2 nc2 c2 vss vss nmos_lvt l=20n nfin=1
Npc2 nc2 c2 vdd vdd pmos_lvt l=20n nfin=1
* unit b of cells 1..7 (not 4): sb_j = tp_j = !np_j, 1-fin inverters into 8 fins of switch gate
Nnb1 sb1 np1 vss vss nmos_lvt l=20n nfin=1
Npb1 sb1 np1 vdd vdd pmos_lvt l=20n nfin=1
Nnb2 sb2 np2 vss vss nmos_lvt l=20n nfin=1
Npb2 sb2 np2 vdd vdd pmos_lvt l=20n nfin=1
Nnb3 sb3 np3 vss vss nmos_lvt l=20n nfin=1
Npb3 sb3 np3 vdd vdd pmos_lvt l=20n nfin=1
Nnb5 sb5 np5 vss vss nmos_lvt l=20n nfin=1
Npb5 sb5 np5 vdd vdd pmos_lvt l=20n nfin=1
Nnb6 sb6 np6 vss vss nmos_lvt l=20n nfin=1
Npb6 sb6 np6 vdd vdd pmos_lvt l=20n nfin=1
Nnb7 sb7 np7 vss vss nmos_lvt l=20n nfin=1
Npb7 sb7 np7 vdd vdd pmos_lvt l=20n nfin=1
* unit a of cell 1: sa1 = t1 = tp_1 | c2 = !(np1 & nc2), NAND2, 1 fin
Nna1a na1a np1 vss vss nmos_lvt l=20n nfin=1
Nna1b sa1 nc2 na1a vss nmos_lvt l=20n nfin=1
Npa1a sa1 np1 vdd vdd pmos_lvt l=20n nfin=1
Npa1b sa1 nc2 vdd vdd pmos_lvt l=20n nfin=1
* unit a of cell 2: sa2 = t3 = !((np1 | nc2) & np2), OAI21, 1 fin
Nna2a na2a np2 vss vss nmos_lvt l=20n nfin=1
Nna2b sa2 np1 na2a vss nmos_lvt l=20n nfin=1
Nna2c sa2 nc2 na2a vss nmos_lvt l=20n nfin=1
Npa2a sa2 np2 vdd vdd pmos_lvt l=20n nfin=1
Npa2b pa2b np1 vdd vdd pmos_lvt l=20n nfin=1
Npa2c sa2 nc2 pa2b vdd pmos_lvt l=20n nfin=1
* unit a of cell 3: sa3 = t5 = !((np2 | nc2) & np3), OAI21, 1 fin
Nna3a na3a np3 vss vss nmos_lvt l=20n nfin=1
Nna3b sa3 np2 na3a vss nmos_lvt l=20n nfin=1
Nna3c sa3 nc2 na3a vss nmos_lvt l=20n nfin=1
Npa3a sa3 np3 vdd vdd pmos_lvt l=20n nfin=1
Npa3b pa3b np2 vdd vdd pmos_lvt l=20n nfin=1
Npa3c sa3 nc2 pa3b vdd pmos_lvt l=20n nfin=1
* unit a of cell 4: sa4 = t7 = !((np3 | nc2) & np4), OAI21, 1 fin
Nna4a na4a np4 vss vss nmos_lvt l=20n nfin=1
Nna4b sa4 np3 na4a vss nmos_lvt l=20n nfin=1
Nna4c sa4 nc2 na4a vss nmos_lvt l=20n nfin=1
Npa4a sa4 np4 vdd vdd pmos_lvt l=20n nfin=1
Npa4b pa4b np3 vdd vdd pmos_lvt l=20n nfin=1
Npa4c sa4 nc2 pa4b vdd pmos_lvt l=20n nfin=1
* unit a of cell 5: sa5 = t9 = !((np4 | nc2) & np5), OAI21, 1 fin
Nna5a na5a np5 vss vss nmos_lvt l=20n nfin=1
Nna5b sa5 np4 na5a vss nmos_lvt l=20n nfin=1
Nna5c sa5 nc2 na5a vss nmos_lvt l=20n nfin=1
Npa5a sa5 np5 vdd vdd pmos_lvt l=20n nfin=1
Npa5b pa5b np4 vdd vdd pmos_lvt l=20n nfin=1
Npa5c sa5 nc2 pa5b vdd pmos_lvt l=20n nfin=1
* unit a of cell 6: sa6 = t11 = !((np5 | nc2) & np6), OAI21, 1 fin
Nna6a na6a np6 vss vss nmos_lvt l=20n nfin=1
Nna6b sa6 np5 na6a vss nmos_lvt l=20n nfin=1
Nna6c sa6 nc2 na6a vss nmos_lvt l=20n nfin=1
Npa6a sa6 np6 vdd vdd pmos_lvt l=20n nfin=1
Npa6b pa6b np5 vdd vdd pmos_lvt l=20n nfin=1
Npa6c sa6 nc2 pa6b vdd pmos_lvt l=20n nfin=1
* unit a of cell 7: sa7 = t13 = !((np6 | nc2) & np7), OAI21, 1 fin
Nna7a na7a np7 vss vss nmos_lvt l=20n nfin=1
Nna7b sa7 np6 na7a vss nmos_lvt l=20n nfin=1
Nna7c sa7 nc2 na7a vss nmos_lvt l=20n nfin=1
Npa7a sa7 np7 vdd vdd pmos_lvt l=20n nfin=1
Npa7b pa7b np6 vdd vdd pmos_lvt l=20n nfin=1
Npa7c sa7 nc2 pa7b vdd pmos_lvt l=20n nfin=1
* unit a of cell 8: sa8 = t15 = tp_7 & c2 = !(np7 | nc2), NOR2, 1 fin
Nna8a sa8 np7 vss vss nmos_lvt l=20n nfin=1
Nna8b sa8 nc2 vss vss nmos_lvt l=20n nfin=1
Npa8a pa8a np7 vdd vdd pmos_lvt l=20n nfin=1
Npa8b sa8 nc2 pa8a vdd pmos_lvt l=20n nfin=1
* unit a complements for the PMOS switches: sab_j = !sa_j, 1-fin inverters
Nnab1 sab1 sa1 vss vss nmos_lvt l=20n nfin=1
Npab1 sab1 sa1 vdd vdd pmos_lvt l=20n nfin=1
Nnab2 sab2 sa2 vss vss nmos_lvt l=20n nfin=1
Npab2 sab2 sa2 vdd vdd pmos_lvt l=20n nfin=1
Nnab3 sab3 sa3 vss vss nmos_lvt l=20n nfin=1
Npab3 sab3 sa3 vdd vdd pmos_lvt l=20n nfin=1
Nnab4 sab4 sa4 vss vss nmos_lvt l=20n nfin=1
Npab4 sab4 sa4 vdd vdd pmos_lvt l=20n nfin=1
Nnab5 sab5 sa5 vss vss nmos_lvt l=20n nfin=1
Npab5 sab5 sa5 vdd vdd pmos_lvt l=20n nfin=1
Nnab6 sab6 sa6 vss vss nmos_lvt l=20n nfin=1
Npab6 sab6 sa6 vdd vdd pmos_lvt l=20n nfin=1
Nnab7 sab7 sa7 vss vss nmos_lvt l=20n nfin=1
Npab7 sab7 sa7 vdd vdd pmos_lvt l=20n nfin=1
Nnab8 sab8 sa8 vss vss nmos_lvt l=20n nfin=1
Npab8 sab8 sa8 vdd vdd pmos_lvt l=20n nfin=1
* estimated wire load on each local net; o0..o8 carry theirs inside dly_cell (its `out`), and `out`
* carries the next stage's, in the deck
Cw_ia ia vss {0.15f*wire_x}
Cw_ib ib vss {0.15f*wire_x}
Cw_ob ob vss {0.15f*wire_x}
Cw_c0b c0b vss {0.15f*wire_x}
Cw_c1b c1b vss {0.15f*wire_x}
Cw_np1 np1 vss {0.15f*wire_x}
Cw_np2 np2 vss {0.15f*wire_x}
Cw_np3 np3 vss {0.15f*wire_x}
Cw_np4 np4 vss {0.15f*wire_x}
Cw_np5 np5 vss {0.15f*wire_x}
Cw_np6 np6 vss {0.15f*wire_x}
Cw_np7 np7 vss {0.15f*wire_x}
Cw_nc2 nc2 vss {0.15f*wire_x}
Cw_p1a p1a vss {0.15f*wire_x}
Cw_p1b p1b vss {0.15f*wire_x}
Cw_p2a p2a vss {0.15f*wire_x}
Cw_n3b n3b vss {0.15f*wire_x}
Cw_p3a p3a vss {0.15f*wire_x}
Cw_n5a n5a vss {0.15f*wire_x}
Cw_p5b p5b vss {0.15f*wire_x}
Cw_n6a n6a vss {0.15f*wire_x}
Cw_n7a n7a vss {0.15f*wire_x}
Cw_n7b n7b vss {0.15f*wire_x}
Cw_sb1 sb1 vss {0.15f*wire_x}
Cw_sb2 sb2 vss {0.15f*wire_x}
Cw_sb3 sb3 vss {0.15f*wire_x}
Cw_sb5 sb5 vss {0.15f*wire_x}
Cw_sb6 sb6 vss {0.15f*wire_x}
Cw_sb7 sb7 vss {0.15f*wire_x}
Cw_sa1 sa1 vss {0.15f*wire_x}
Cw_sa2 sa2 vss {0.15f*wire_x}
Cw_sa3 sa3 vss {0.15f*wire_x}
Cw_sa4 sa4 vss {0.15f*wire_x}
Cw_sa5 sa5 vss {0.15f*wire_x}
Cw_sa6 sa6 vss {0.15f*wire_x}
Cw_sa7 sa7 vss {0.15f*wire_x}
Cw_sa8 sa8 vss {0.15f*wire_x}
Cw_sab1 sab1 vss {0.15f*wire_x}
Cw_sab2 sab2 vss {0.15f*wire_x}
Cw_sab3 sab3 vss {0.15f*wire_x}
Cw_sab4 sab4 vss {0.15f*wire_x}
Cw_sab5 sab5 vss {0.15f*wire_x}
Cw_sab6 sab6 vss {0.15f*wire_x}
Cw_sab7 sab7 vss {0.15f*wire_x}
Cw_sab8 sab8 vss {0.15f*wire_x}
Cw_na1a na1a vss {0.15f*wire_x}
Cw_na2a na2a vss {0.15f*wire_x}
Cw_pa2b pa2b vss {0.15f*wire_x}
Cw_na3a na3a vss {0.15f*wire_x}
Cw_pa3b pa3b vss {0.15f*wire_x}
Cw_na4a na4a vss {0.15f*wire_x}
Cw_pa4b pa4b vss {0.15f*wire_x}
Cw_na5a na5a vss {0.15f*wire_x}
Cw_pa5b pa5b vss {0.15f*wire_x}
Cw_na6a na6a vss {0.15f*wire_x}
Cw_pa6b pa6b vss {0.15f*wire_x}
Cw_na7a na7a vss {0.15f*wire_x}
Cw_pa7b pa7b vss {0.15f*wire_x}
Cw_pa8a pa8a vss {0.15f*wire_x}
.ends dly_line
