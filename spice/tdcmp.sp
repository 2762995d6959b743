* tdcmp: VCO-based time-domain comparator: chop switches (DR-3), two tdc_vco, tdc_pd, tdc_clkgen; outp = 1 when vinp > vinn (chop = 0)
* Level above the leaf blocks; decks .include it. After Design of ZQ Calibration Circuit using Time domain
* Comparator, sec. 2.2 and 2.3. Each step: clk rises -> act -> both rings start from the same phase; the ring on
* the lower input runs faster (PMOS starving), and the phase detector grants the ring whose second edge comes
* first; done -> act falls (the rings stop) and clk_cn rises after outp has settled (DR-1); clk falling re-arms.
* The ring on vinn drives x, the ring on vinp drives y, so outp = 1 (x first) means vinp > vinn.
* chop = 1 swaps the two inputs ahead of the rings' filter capacitors (transmission gates), so outp then means
* vinp < vinn: the logic undoes it. outp holds the last decision until the next one; capture it on clk_cn rising.
* rstb low holds act and clk_cn low.
* Blocks bench (tb/blocks/tdcmp.sp): clk to clk_cn 0.61 ns at tt, 1.11 ns at ss_cold at +-1 mV; clk_cn 36 to 73 ps
* after outp has settled; 0.37 mW while the rings run at tt (0.63 mW at ff_cold), 0.013 to 0.017 mW over a 20 ns
* step. Offset bench (tb/offset.py): worst of 16 seeds 2.7 to 3.6 mV, sigma 1.25 to 1.7 mV, by corner.
* For the logic: keep clk high until clk_cn has risen (1.5 ns covers every corner); clk_cn falls with clk. Each
* input sees a transmission gate, 1.2 kohm and 0.68 pF (0.8 to 1.0 ns).
.subckt tdcmp vinp vinn chop clk rstb outp clk_cn vdd vss
* chop inverter: 2 fins drive four 16-fin switch gates (about 2.6 fF) in tens of ps, far inside the input's settling
Nchp chopb chop vdd vdd pmos_lvt l=20n nfin=2
* chop inverter NMOS: 2 fins
Nchn chopb chop vss vss nmos_lvt l=20n nfin=2
* straight path vinp -> ap (chop = 0): NMOS 16 fins, about 0.4 kohm at 0.25 V, small beside the 1.2 kohm filter R;
* no DC current flows, so the switches' own mismatch adds no offset
Nsp1 ap chopb vinp vss nmos_lvt l=20n nfin=4 nf=4
* straight path vinp -> ap, PMOS half: 16 fins, carries the upper part of the 0 to VDDQ range (VDDQ/4 to 3 VDDQ/4 checks)
Nsp2 ap chop vinp vdd pmos_lvt l=20n nfin=4 nf=4
* straight path vinn -> an, NMOS: 16 fins
Nsn1 an chopb vinn vss nmos_lvt l=20n nfin=4 nf=4
* straight path vinn -> an, PMOS: 16 fins
Nsn2 an chop vinn vdd pmos_lvt l=20n nfin=4 nf=4
* crossed path vinp -> an (chop = 1), NMOS: 16 fins
Nxp1 an chop vinp vss nmos_lvt l=20n nfin=4 nf=4
* crossed path vinp -> an, PMOS: 16 fins
Nxp2 an chopb vinp vdd pmos_lvt l=20n nfin=4 nf=4
* crossed path vinn -> ap, NMOS: 16 fins
Nxn1 ap chop vinn vss nmos_lvt l=20n nfin=4 nf=4
* crossed path vinn -> ap, PMOS: 16 fins
Nxn2 ap chopb vinn vdd pmos_lvt l=20n nfin=4 nf=4
*
* the two rings, one net of act for both; the ring on vinn (after the chop switches) drives x
Xvn an act x vdd vss tdc_vco
* the ring on vinp drives y
Xvp ap act y vdd vss tdc_vco
* phase detector, re-armed while act is low
Xpd x y act outp outn done vdd vss tdc_pd
* clock generator
Xcg clk done rstb act clk_cn vdd vss tdc_clkgen
*
* estimated wire load on each local net
Cw_chopb chopb vss {0.15f*wire_x}
Cw_ap ap vss {0.15f*wire_x}
Cw_an an vss {0.15f*wire_x}
Cw_x x vss {0.15f*wire_x}
Cw_y y vss {0.15f*wire_x}
Cw_act act vss {0.15f*wire_x}
Cw_done done vss {0.15f*wire_x}
Cw_outn outn vss {0.15f*wire_x}
.ends tdcmp
