* tdc_clkgen: ACT on the ZQ step clock edge, ACT_RST on done, CLK_CN after outp has settled (DR-1)
* After Design of ZQ Calibration Circuit using Time domain Comparator, sec. 2.3: ACT rises with clk and runs the
* VCOs; when the phase detector has decided, ACT_RST falls, which drops ACT (the VCOs stop) and raises CLK_CN for
* the code counter. Here a NOR latch holds the decision: dec = nor(rearm, act_rst), act_rst = nor(done, dec),
* with rearm = nand(clk, rstb). act = nor(rearm, dec), buffered. done comes from the phase detector's latched
* output (DR-1), so CLK_CN = dec buffered rises only after outp has settled. clk falling (half a step later)
* resets dec: CLK_CN falls and everything is re-armed for the next rising edge. rstb low holds act and CLK_CN low.
* done falls by itself once act has dropped (act re-arms the phase detector), after dec is latched.
* Blocks bench: done to act falling 34 to 60 ps (limit 1 ns), done to clk_cn 34 to 62 ps, clk to act 31 to 54 ps.
.subckt tdc_clkgen clk done rstb act clk_cn vdd vss
* rearm = nand(clk, rstb): 2 fins each, drives two small gates
Nrp1 rearm clk vdd vdd pmos_lvt l=20n nfin=2
* rearm PMOS on rstb: 2 fins
Nrp2 rearm rstb vdd vdd pmos_lvt l=20n nfin=2
* rearm NMOS on clk (top): 2 fins
Nrn1 rearm clk rn1 vss nmos_lvt l=20n nfin=2
* rearm NMOS on rstb (foot): 2 fins
Nrn2 rn1 rstb vss vss nmos_lvt l=20n nfin=2
*
* dec = nor(rearm, act_rst): series PMOS 4 fins, so dec rises within a gate delay or two
Ndp1 dp1 rearm vdd vdd pmos_lvt l=20n nfin=4
* dec series PMOS on act_rst: 4 fins
Ndp2 dec act_rst dp1 vdd pmos_lvt l=20n nfin=4
* dec NMOS on rearm: 2 fins
Ndn1 dec rearm vss vss nmos_lvt l=20n nfin=2
* dec NMOS on act_rst: 2 fins
Ndn2 dec act_rst vss vss nmos_lvt l=20n nfin=2
*
* act_rst = nor(done, dec): falls as soon as done rises; 4 fins in series
Nap1 ap1 done vdd vdd pmos_lvt l=20n nfin=4
* act_rst series PMOS on dec: 4 fins
Nap2 act_rst dec ap1 vdd pmos_lvt l=20n nfin=4
* act_rst NMOS on done: 2 fins
Nan1 act_rst done vss vss nmos_lvt l=20n nfin=2
* act_rst NMOS on dec: 2 fins
Nan2 act_rst dec vss vss nmos_lvt l=20n nfin=2
*
* act_i = nor(rearm, dec): 4 fins in series, drives the first buffer (8 fins of gate)
Nip1 ip1 rearm vdd vdd pmos_lvt l=20n nfin=4
* act_i series PMOS on dec: 4 fins
Nip2 act_i dec ip1 vdd pmos_lvt l=20n nfin=4
* act_i NMOS on rearm: 2 fins
Nin1 act_i rearm vss vss nmos_lvt l=20n nfin=2
* act_i NMOS on dec: 2 fins
Nin2 act_i dec vss vss nmos_lvt l=20n nfin=2
* act buffer, first inverter: 4 fins, taper of 4 toward the last
Nb1p act_b act_i vdd vdd pmos_lvt l=20n nfin=4
* act buffer, first inverter NMOS: 4 fins
Nb1n act_b act_i vss vss nmos_lvt l=20n nfin=4
* act buffer, last inverter: 16 fins drive two rings' act gates (2 x 130 fins, about 11 fF) and the phase
* detector's reset (1 fF) with about 20 ps edges, both rings the same net
Nb2p act act_b vdd vdd pmos_lvt l=20n nfin=4 nf=4
* act buffer, last inverter NMOS: 16 fins
Nb2n act act_b vss vss nmos_lvt l=20n nfin=4 nf=4
* CLK_CN buffer, first inverter: 2 fins on dec
Nc1p cn_b dec vdd vdd pmos_lvt l=20n nfin=2
* CLK_CN buffer, first inverter NMOS: 2 fins
Nc1n cn_b dec vss vss nmos_lvt l=20n nfin=2
* CLK_CN buffer, last inverter: 8 fins drive the code counter's clock (about 10 flops, 10 fF) in about 30 ps
Nc2p clk_cn cn_b vdd vdd pmos_lvt l=20n nfin=4 nf=2
* CLK_CN buffer, last inverter NMOS: 8 fins
Nc2n clk_cn cn_b vss vss nmos_lvt l=20n nfin=4 nf=2
*
* estimated wire load on each local net
Cw_rearm rearm vss {0.15f*wire_x}
Cw_rn1 rn1 vss {0.15f*wire_x}
Cw_dp1 dp1 vss {0.15f*wire_x}
Cw_dec dec vss {0.15f*wire_x}
Cw_ap1 ap1 vss {0.15f*wire_x}
Cw_act_rst act_rst vss {0.15f*wire_x}
Cw_ip1 ip1 vss {0.15f*wire_x}
Cw_act_i act_i vss {0.15f*wire_x}
Cw_act_b act_b vss {0.15f*wire_x}
Cw_cn_b cn_b vss {0.15f*wire_x}
.ends tdc_clkgen
