* tdc_vco: 3-stage current-starved ring; PMOS starving gated by vin through an R-C filter; runs while act is high
* Stage j: VDD -> 5-high stack of high-Vt PMOS (gates on the filtered input vc) -> switch PMOS -> o_j, with a strong
* NMOS pull-down. Each rising edge is a ramp set by the stack current, each falling edge is fast, so the period is
* about three starved ramps, and a higher vin gives less current and a lower frequency. The switch sits below the
* stack: with it on top (first cut) a pair of rings gave 0.6-0.75 %/mV at tt and ss_hot, below it 0.8-1.2 %/mV.
* Stage 1 is a NAND with act: act low holds o1 high, o2 low, o3 high and out low (a known phase); act high starts
* the ring with o1 falling. The input filter capacitor (Design of ZQ Calibration Circuit using Time domain
* Comparator, sec. 2.2) keeps the ring's kick off the input.
* Blocks bench, VDDQ/2 in: 2.97 GHz and 1.19 %/mV at tt; 2.55 GHz, 0.92 %/mV at ss_hot; 1.46 GHz, 1.48 %/mV at
* ss_cold; 4.64 GHz, 1.20 %/mV at ff_cold. Filter time constant with the pad's source: 0.93 ns tt, 1.13 ns ss.
* Offset: sized from a per-device sensitivity run on a pair of rings at tt (one device shifted 10 mV at a time):
* per ring the stacks add about 0.64 mV of input-referred sigma, the pull-downs 0.35 mV, the switches 0.22 mV,
* the output inverter 0.16 mV (offset bench probes), about 0.8 mV in all; the offset bench finds 1.25 to 1.7 mV
* sigma for the comparator over its 16 seeds.
.subckt tdc_vco vin act out vdd vss
* input filter R: 1.2 kohm x (0.6 pF + 76 fF of stack gates) = 0.8 ns; 1.0 ns with rfac 1.15 and cfac 1.1, under
* the 1.5 ns that lets the input settle within a 20 ns step
R1 vin vc {1.2k*rfac}
* filter C: 0.6 pF against the stacks' gate charge, which moves vc by about 3 mV (common to both rings) during a
* comparison and relaxes with the same time constant after the rings stop
C1 vc vss {0.6p*cfac}
*
* stage 1 (NAND with act): o3 -> o1
* stack, top to bottom: the sram-Vt flavour runs near threshold at 0.45 V of gate drive (gm/Id about 12 /V, one
* device at tt), five in series to keep the current, and the rings' power, low for the fins that the offset
* needs (632 per stage; with four in series the comparator drew 0.77 mW at ff_cold while running, with five
* 0.57 mW, 0.63 mW once the output inverter grew to 32 fins); the lower devices,
* whose share of the current control is larger, get more fins. Top: 64 fins
Nst1a s1a vc vdd vdd pmos_sram l=20n nfin=4 nf=16
* second of five in the stack: 88 fins
Nst1b s1b vc s1a vdd pmos_sram l=20n nfin=4 nf=22
* third of five: 112 fins
Nst1c s1c vc s1b vdd pmos_sram l=20n nfin=4 nf=28
* fourth of five: 144 fins
Nst1d s1d vc s1c vdd pmos_sram l=20n nfin=4 nf=36
* bottom of the stack, the largest weight on the current: 224 fins
Nst1e s1e vc s1d vdd pmos_sram l=20n nfin=4 nf=56
* switch PMOS: 96 fins keep its drop under the stack small and its mismatch share to 0.13 mV
Nsw1 o1 o3 s1e vdd pmos_lvt l=20n nfin=4 nf=24
* pull-down: 256 fins, so the threshold at which the ramp of o3 is detected moves by sigma 1.9 mV (0.19 mV at the input)
Nn1 o1 o3 n1 vss nmos_lvt l=20n nfin=4 nf=64
* act NMOS in series: 128 fins, half the pull-down's resistance again; its mismatch is a fixed start delay only
Nna n1 act vss vss nmos_lvt l=20n nfin=4 nf=32
* act PMOS: holds o1 high while stopped; 2 fins, it is off while the ring runs
Nact o1 act vdd vdd pmos_lvt l=20n nfin=2
* ramp capacitor: with the next stage's gates (about 15 fF) sets 2.97 GHz at tt
Cl1 o1 vss {17f*cfac}
*
* stage 2: o1 -> o2 (sizes as stage 1)
* stack top: 64 fins
Nst2a s2a vc vdd vdd pmos_sram l=20n nfin=4 nf=16
* stack second: 88 fins
Nst2b s2b vc s2a vdd pmos_sram l=20n nfin=4 nf=22
* stack third: 112 fins
Nst2c s2c vc s2b vdd pmos_sram l=20n nfin=4 nf=28
* stack fourth: 144 fins
Nst2d s2d vc s2c vdd pmos_sram l=20n nfin=4 nf=36
* stack bottom: 224 fins
Nst2e s2e vc s2d vdd pmos_sram l=20n nfin=4 nf=56
* switch PMOS: 96 fins, as stage 1
Nsw2 o2 o1 s2e vdd pmos_lvt l=20n nfin=4 nf=24
* pull-down: 256 fins, as stage 1
Nn2 o2 o1 vss vss nmos_lvt l=20n nfin=4 nf=64
* ramp capacitor, as stage 1
Cl2 o2 vss {17f*cfac}
*
* stage 3: o2 -> o3 (sizes as stage 1)
* stack top: 64 fins
Nst3a s3a vc vdd vdd pmos_sram l=20n nfin=4 nf=16
* stack second: 88 fins
Nst3b s3b vc s3a vdd pmos_sram l=20n nfin=4 nf=22
* stack third: 112 fins
Nst3c s3c vc s3b vdd pmos_sram l=20n nfin=4 nf=28
* stack fourth: 144 fins
Nst3d s3d vc s3c vdd pmos_sram l=20n nfin=4 nf=36
* stack bottom: 224 fins
Nst3e s3e vc s3d vdd pmos_sram l=20n nfin=4 nf=56
* switch PMOS: 96 fins, as stage 1
Nsw3 o3 o2 s3e vdd pmos_lvt l=20n nfin=4 nf=24
* pull-down: 256 fins, as stage 1
Nn3 o3 o2 vss vss nmos_lvt l=20n nfin=4 nf=64
* ramp capacitor, as stage 1
Cl3 o3 vss {17f*cfac}
*
* output inverter: out rises as o3 falls; its delay mismatch is a fixed time offset that the phase detector sees
* against only 3 to 13 ps of lead per mV. With 4 fins it moved the input offset by 0.3 mV per 10 mV of threshold
* (0.45 mV sigma per ring, offset bench at ss_hot); 32 fins (5.3 mV sigma) bring that to about 0.16 mV
Nbp out o3 vdd vdd pmos_lvt l=20n nfin=4 nf=8
* output inverter NMOS: 32 fins, as the PMOS (0.11 mV per 10 mV with 4 fins)
Nbn out o3 vss vss nmos_lvt l=20n nfin=4 nf=8
*
* estimated wire load on each local net
Cw_vc vc vss {0.15f*wire_x}
Cw_o1 o1 vss {0.15f*wire_x}
Cw_o2 o2 vss {0.15f*wire_x}
Cw_o3 o3 vss {0.15f*wire_x}
Cw_n1 n1 vss {0.15f*wire_x}
Cw_s1a s1a vss {0.15f*wire_x}
Cw_s1b s1b vss {0.15f*wire_x}
Cw_s1c s1c vss {0.15f*wire_x}
Cw_s1d s1d vss {0.15f*wire_x}
Cw_s1e s1e vss {0.15f*wire_x}
Cw_s2a s2a vss {0.15f*wire_x}
Cw_s2b s2b vss {0.15f*wire_x}
Cw_s2c s2c vss {0.15f*wire_x}
Cw_s2d s2d vss {0.15f*wire_x}
Cw_s2e s2e vss {0.15f*wire_x}
Cw_s3a s3a vss {0.15f*wire_x}
Cw_s3b s3b vss {0.15f*wire_x}
Cw_s3c s3c vss {0.15f*wire_x}
Cw_s3d s3d vss {0.15f*wire_x}
Cw_s3e s3e vss {0.15f*wire_x}
.ends tdc_vco
