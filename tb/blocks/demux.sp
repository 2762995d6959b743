demux: two bursts through the DQ bit's two slicers and two demuxes; every bit of each word, the last too
* The DQ bit's read pair as in the lane: slicer A samples on the DQS rising edges (ck = cka, rests low),
* slicer B on the falling ones (ck = ckb, rests high); each drives its demux. DQS is the delayed read
* strobe after the gate (full swing, 4 GHz, 20 ps 20-80%, 100 ohm); rst is the gate closed (100 ohm,
* 20 ps). The read line: VDDQ/4 +-25 mV through 20 ohm and 200 fF, each bit centred on its DQS edge.
* Burst 1 (0.3 to 3.0 ns): rst falls, 8 DQS cycles of data (16 bits), one postamble cycle (rising and
*   falling edge), rst rises. Slicer A's last bit has 3 edges after it, slicer B's 2.
* Burst 2 (3.3 to 5.9 ns): burst 1 left the load flop set and the Johnson pair one step past its
*   reset state, which only rst between the bursts clears; rst falls, 16 bits, then ONE postamble edge
*   (rising) and rst rises before DQS returns low, as when the gate closes on a high strobe. A's last
*   bit has 2 edges after it, B's 1.
* Words (d0 first): A 1011 0100 | 0110 1101; B 1100 0010 | 1000 0111. Each differs from its rotations
* and from the other words, so a word one bit off or a stale word shows as errors.
* Checked: both words of both bursts at 2.1, 3.2, 5.1 and 6.05 ns, the 3.2 and 6.05 ns checks after
* rst has risen. demux_edges_after_last = 1 + the largest count of edges after the last bit with which
* a word was not delivered (B in burst 2 with 1 edge is expected to keep burst 2's first word).
* demux_bit_errors counts the 28 bits of the words that have at least that many edges.
.csparam vdd_c = {vdd}
Vdd vdd 0 {vdd}
Vddq vddq 0 {vddq}
X0 r1 r2 r3 vddq 0 vref
Vcm incm 0 {vddq/4}
Vsig insrc incm pwl(0.0p -25m 425.0p -25m 450.0p 25m 675.0p 25m 700.0p -25m 800.0p -25m 825.0p 25m 1050.0p 25m
+ 1075.0p -25m 1175.0p -25m 1200.0p 25m 1300.0p 25m 1325.0p -25m 1675.0p -25m 1700.0p 25m 1800.0p 25m
+ 1825.0p -25m 2050.0p -25m 2075.0p 25m 2175.0p 25m 2200.0p -25m 2425.0p -25m 2450.0p 25m 2675.0p 25m
+ 2700.0p -25m 3550.0p -25m 3575.0p 25m 3800.0p 25m 3825.0p -25m 3925.0p -25m 3950.0p 25m 4050.0p 25m
+ 4075.0p -25m 4425.0p -25m 4450.0p 25m 4550.0p 25m 4575.0p -25m 4675.0p -25m 4700.0p 25m 4925.0p 25m
+ 4950.0p -25m 5050.0p -25m 5075.0p 25m 5425.0p 25m 5450.0p -25m)
Rin insrc in 20
Cpad in 0 {200f*cfac}
Vcka ckasrc 0 pwl(0.0p 0 483.5p 0 516.5p {vdd} 608.5p {vdd} 641.5p 0 733.5p 0 766.5p {vdd} 858.5p {vdd}
+ 891.5p 0 983.5p 0 1016.5p {vdd} 1108.5p {vdd} 1141.5p 0 1233.5p 0 1266.5p {vdd} 1358.5p {vdd} 1391.5p 0
+ 1483.5p 0 1516.5p {vdd} 1608.5p {vdd} 1641.5p 0 1733.5p 0 1766.5p {vdd} 1858.5p {vdd} 1891.5p 0 1983.5p 0
+ 2016.5p {vdd} 2108.5p {vdd} 2141.5p 0 2233.5p 0 2266.5p {vdd} 2358.5p {vdd} 2391.5p 0 2483.5p 0
+ 2516.5p {vdd} 2608.5p {vdd} 2641.5p 0 3483.5p 0 3516.5p {vdd} 3608.5p {vdd} 3641.5p 0 3733.5p 0
+ 3766.5p {vdd} 3858.5p {vdd} 3891.5p 0 3983.5p 0 4016.5p {vdd} 4108.5p {vdd} 4141.5p 0 4233.5p 0
+ 4266.5p {vdd} 4358.5p {vdd} 4391.5p 0 4483.5p 0 4516.5p {vdd} 4608.5p {vdd} 4641.5p 0 4733.5p 0
+ 4766.5p {vdd} 4858.5p {vdd} 4891.5p 0 4983.5p 0 5016.5p {vdd} 5108.5p {vdd} 5141.5p 0 5233.5p 0
+ 5266.5p {vdd} 5358.5p {vdd} 5391.5p 0 5483.5p 0 5516.5p {vdd} 5883.5p {vdd} 5916.5p 0)
Rcka ckasrc cka 100
Vckb ckbsrc 0 pwl(0.0p {vdd} 483.5p {vdd} 516.5p 0 608.5p 0 641.5p {vdd} 733.5p {vdd} 766.5p 0 858.5p 0
+ 891.5p {vdd} 983.5p {vdd} 1016.5p 0 1108.5p 0 1141.5p {vdd} 1233.5p {vdd} 1266.5p 0 1358.5p 0 1391.5p {vdd}
+ 1483.5p {vdd} 1516.5p 0 1608.5p 0 1641.5p {vdd} 1733.5p {vdd} 1766.5p 0 1858.5p 0 1891.5p {vdd}
+ 1983.5p {vdd} 2016.5p 0 2108.5p 0 2141.5p {vdd} 2233.5p {vdd} 2266.5p 0 2358.5p 0 2391.5p {vdd}
+ 2483.5p {vdd} 2516.5p 0 2608.5p 0 2641.5p {vdd} 3483.5p {vdd} 3516.5p 0 3608.5p 0 3641.5p {vdd}
+ 3733.5p {vdd} 3766.5p 0 3858.5p 0 3891.5p {vdd} 3983.5p {vdd} 4016.5p 0 4108.5p 0 4141.5p {vdd}
+ 4233.5p {vdd} 4266.5p 0 4358.5p 0 4391.5p {vdd} 4483.5p {vdd} 4516.5p 0 4608.5p 0 4641.5p {vdd}
+ 4733.5p {vdd} 4766.5p 0 4858.5p 0 4891.5p {vdd} 4983.5p {vdd} 5016.5p 0 5108.5p 0 5141.5p {vdd}
+ 5233.5p {vdd} 5266.5p 0 5358.5p 0 5391.5p {vdd} 5483.5p {vdd} 5516.5p 0 5883.5p 0 5916.5p {vdd})
Rckb ckbsrc ckb 100
Vrst rstsrc 0 pwl(0.0p {vdd} 283.5p {vdd} 316.5p 0 2983.5p 0 3016.5p {vdd} 3283.5p {vdd} 3316.5p 0 5783.5p 0
+ 5816.5p {vdd})
Rrst rstsrc rst 100
XSa in r1 cka qa qba vdd 0 slicer
XSb in r1 ckb qb qbb vdd 0 slicer
XDa qa cka rst da0 da1 da2 da3 ckda vdd 0 demux
XDb qb ckb rst db0 db1 db2 db3 ckdb vdd 0 demux
* next stage: the logic's flops, about 1 fF on each data output and 5 fF on each ckd (a few clock pins)
Cla0 da0 0 1f
Cla1 da1 0 1f
Cla2 da2 0 1f
Cla3 da3 0 1f
Clb0 db0 0 1f
Clb1 db1 0 1f
Clb2 db2 0 1f
Clb3 db3 0 1f
Clka ckda 0 5f
Clkb ckdb 0 5f
* 3 ps print step: this deck checks bits, not edges to the picosecond; ngspice's step control still
* resolves each edge
.tran 3p 6.1n
.control
run
let vh = vdd_c/2
meas tran at1_0 find v(da0) at=2.1e-9
meas tran at1_1 find v(da1) at=2.1e-9
meas tran at1_2 find v(da2) at=2.1e-9
meas tran at1_3 find v(da3) at=2.1e-9
meas tran at2_0 find v(da0) at=3.2e-9
meas tran at2_1 find v(da1) at=3.2e-9
meas tran at2_2 find v(da2) at=3.2e-9
meas tran at2_3 find v(da3) at=3.2e-9
meas tran at3_0 find v(da0) at=5.1e-9
meas tran at3_1 find v(da1) at=5.1e-9
meas tran at3_2 find v(da2) at=5.1e-9
meas tran at3_3 find v(da3) at=5.1e-9
meas tran at4_0 find v(da0) at=6.05e-9
meas tran at4_1 find v(da1) at=6.05e-9
meas tran at4_2 find v(da2) at=6.05e-9
meas tran at4_3 find v(da3) at=6.05e-9
meas tran bt1_0 find v(db0) at=2.1e-9
meas tran bt1_1 find v(db1) at=2.1e-9
meas tran bt1_2 find v(db2) at=2.1e-9
meas tran bt1_3 find v(db3) at=2.1e-9
meas tran bt2_0 find v(db0) at=3.2e-9
meas tran bt2_1 find v(db1) at=3.2e-9
meas tran bt2_2 find v(db2) at=3.2e-9
meas tran bt2_3 find v(db3) at=3.2e-9
meas tran bt3_0 find v(db0) at=5.1e-9
meas tran bt3_1 find v(db1) at=5.1e-9
meas tran bt3_2 find v(db2) at=5.1e-9
meas tran bt3_3 find v(db3) at=5.1e-9
meas tran bt4_0 find v(db0) at=6.05e-9
meas tran bt4_1 find v(db1) at=6.05e-9
meas tran bt4_2 find v(db2) at=6.05e-9
meas tran bt4_3 find v(db3) at=6.05e-9
let wat1 = abs((at1_0 gt vh) - 1) + abs((at1_1 gt vh) - 0) + abs((at1_2 gt vh) - 1) + abs((at1_3 gt vh) - 1)
let wat2 = abs((at2_0 gt vh) - 0) + abs((at2_1 gt vh) - 1) + abs((at2_2 gt vh) - 0) + abs((at2_3 gt vh) - 0)
let wat3 = abs((at3_0 gt vh) - 0) + abs((at3_1 gt vh) - 1) + abs((at3_2 gt vh) - 1) + abs((at3_3 gt vh) - 0)
let wat4 = abs((at4_0 gt vh) - 1) + abs((at4_1 gt vh) - 1) + abs((at4_2 gt vh) - 0) + abs((at4_3 gt vh) - 1)
let wbt1 = abs((bt1_0 gt vh) - 1) + abs((bt1_1 gt vh) - 1) + abs((bt1_2 gt vh) - 0) + abs((bt1_3 gt vh) - 0)
let wbt2 = abs((bt2_0 gt vh) - 0) + abs((bt2_1 gt vh) - 0) + abs((bt2_2 gt vh) - 1) + abs((bt2_3 gt vh) - 0)
let wbt3 = abs((bt3_0 gt vh) - 1) + abs((bt3_1 gt vh) - 0) + abs((bt3_2 gt vh) - 0) + abs((bt3_3 gt vh) - 0)
let wbt4 = abs((bt4_0 gt vh) - 0) + abs((bt4_1 gt vh) - 1) + abs((bt4_2 gt vh) - 1) + abs((bt4_3 gt vh) - 1)
let bit_errors = wat1 + wat2 + wat3 + wat4 + wbt1 + wbt2 + wbt3
* delivered: a word with no bit wrong. Edges after the last bit: A burst 1: 3, B burst 1: 2,
* A burst 2: 2, B burst 2: 1
let edges = 1
if wbt4 gt 0
  let edges = 2
end
if wbt2 + wat4 gt 0
  let edges = 3
end
if wat2 gt 0
  let edges = 4
end
let demux_bit_errors = bit_errors
let demux_bits = 28
let demux_edges_after_last = edges
echo "demux_bit_errors = $&demux_bit_errors"
echo "demux_bits = $&demux_bits"
echo "demux_edges_after_last = $&demux_edges_after_last"
echo "deck_done = 1"
.endc
.end
