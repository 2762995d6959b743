* zq_mux: input selects of the ZQ comparator (tdcmp), transmission gates at VDD.
*   vinp = zq (pull-down loop, selmid = 0) or mid (pull-up loop, selmid = 1)
*   vinn = vref2 = VDDQ/2 (loops), vref1 = VDDQ/4 (rlo = 1: open check at PD code 0) or
*          vref3 = 3 VDDQ/4 (rhi = 1: short check at PD code 63); the logic never raises rlo and rhi together.
* The selects come from the ZQ logic (zq_cnt) and are buffered here at VDD; each gate pair takes a true
* and a complement select. The passed levels lie between 0.11 V (VDDQ/4 at ss) and 0.39 V
* (3 VDDQ/4 at ff), where neither device of a gate alone conducts well at VDD = 0.665 V; the pair does.
* vinp carries a third, always-off gate as a dummy, so both comparator inputs see three gates' diffusion
* and the same charge from the chop switches and the VCOs' kickback behind them.
* Selects change only on CLK_CN, at least 6.7 ns before the next comparison (a step of 8 ns plus 0 to 6 ns), and
* only at loop boundaries, where the logic discards the next decision: settling within 1 ns is ample; the static error is the off gates' leakage times the source resistance.
.subckt zq_mux zq mid selmid vref1 vref2 vref3 rlo rhi vinp vinn vdd vss
* ---- select decode at VDD: two inverters per select give its complement and a buffered true ----
* (hand-written: the kit's cell netlists carry 1e-5 ohm extraction resistors that stall ngspice)
* first inverter, minimum size (1 fin each): loads the logic's wire with one gate pair only
Nim_n smb selmid vss vss nmos_lvt l=20n nfin=1
Nim_p smb selmid vdd vdd pmos_lvt l=20n nfin=1
* second inverter, 2 fins each: drives two 4-fin gates and its wire in well under 50 ps
Nbm_n sm smb vss vss nmos_lvt l=20n nfin=2
Nbm_p sm smb vdd vdd pmos_lvt l=20n nfin=2
Nil_n slb rlo vss vss nmos_lvt l=20n nfin=1
Nil_p slb rlo vdd vdd pmos_lvt l=20n nfin=1
Nbl_n sl slb vss vss nmos_lvt l=20n nfin=2
Nbl_p sl slb vdd vdd pmos_lvt l=20n nfin=2
Nih_n shb rhi vss vss nmos_lvt l=20n nfin=1
Nih_p shb rhi vdd vdd pmos_lvt l=20n nfin=1
Nbh_n sh shb vss vss nmos_lvt l=20n nfin=2
Nbh_p sh shb vdd vdd pmos_lvt l=20n nfin=2
* vref2 is selected while neither check is: s2 = !(rlo | rhi) = NOR(sl, sh); 2 fins, the PMOS stack 2 x 2
Nn2_na s2 sl vss vss nmos_lvt l=20n nfin=2
Nn2_nb s2 sh vss vss nmos_lvt l=20n nfin=2
Nn2_pa n2p sl vdd vdd pmos_lvt l=20n nfin=2
Nn2_pb s2 sh n2p vdd pmos_lvt l=20n nfin=2
* its complement, 2 fins: drives the vref2 PMOS gate
Ni2_n s2b s2 vss vss nmos_lvt l=20n nfin=2
Ni2_p s2b s2 vdd vdd pmos_lvt l=20n nfin=2
* ---- vinp ----
* 4 + 4 fins: about 1.8 kohm at tt and 2.6 kohm at ss_cold over 0.12..0.39 V (2 + 2 fins measured 2.9..4.4 kohm
* at tt); in series with the comparator's 1.2 kohm filter into 0.68 pF it sets the settling after a code change
* (zq bench at tt: within 1/8 LSB after 6.2 to 6.4 ns, tau about 2.4 ns), inside the 8 ns step (rtl/zq_fsm.sv)
Nzq_n zq smb vinp vss nmos_lvt l=20n nfin=4
Nzq_p zq sm vinp vdd pmos_lvt l=20n nfin=4
* mid: same size as the zq gate, so both loops see one source impedance plus the same switch
Nmid_n mid sm vinp vss nmos_lvt l=20n nfin=4
Nmid_p mid smb vinp vdd pmos_lvt l=20n nfin=4
* dummy, always off: matches vinp's diffusion and leakage to vinn's three gates
Ndum_n zq vss vinp vss nmos_lvt l=20n nfin=4
Ndum_p zq vdd vinp vdd pmos_lvt l=20n nfin=4
* ---- vinn ----
* each reference gate the same size as the vinp gates: equal on-resistance and charge injection on both inputs
Nr1_n vref1 sl vinn vss nmos_lvt l=20n nfin=4
Nr1_p vref1 slb vinn vdd pmos_lvt l=20n nfin=4
Nr2_n vref2 s2 vinn vss nmos_lvt l=20n nfin=4
Nr2_p vref2 s2b vinn vdd pmos_lvt l=20n nfin=4
Nr3_n vref3 sh vinn vss nmos_lvt l=20n nfin=4
Nr3_p vref3 shb vinn vdd pmos_lvt l=20n nfin=4
* ---- estimated wire load on each local net ----
Cw_sm sm vss {0.15f*wire_x}
Cw_smb smb vss {0.15f*wire_x}
Cw_sl sl vss {0.15f*wire_x}
Cw_slb slb vss {0.15f*wire_x}
Cw_sh sh vss {0.15f*wire_x}
Cw_shb shb vss {0.15f*wire_x}
Cw_s2 s2 vss {0.15f*wire_x}
Cw_s2b s2b vss {0.15f*wire_x}
Cw_n2p n2p vss {0.15f*wire_x}
Cw_vinp vinp vss {0.15f*wire_x}
Cw_vinn vinn vss {0.15f*wire_x}
.ends zq_mux
