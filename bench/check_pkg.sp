check_pkg: on-die supply impedance of the package model, and the VDDQ bounce of sixteen drivers' data current
* X1: the I/O supply (VDDQ/VSSQ), X2: the core supply (VDD/VSS), each seen from the die by a 1 A AC
* source between its rails: |v(rail) - v(ground rail)| is the impedance.
* Transient: the data current of sixteen drivers in phase, 16 x VDDQ / 80 ohm = 100 mA for a one (the
* current that a 40 ohm driver sends into a 40 ohm far-end termination to ground; it leaves the die by
* the pad, not by VSSQ), 20 ps 20-80% edges, drawn from the die's VDDQ of X1 on PRBS7 (pkg_prbs.pwl) and
* from X3 on the burst that rings the loop (50 ones, 50 zeros: 12.5 ns, the 80 MHz resonance; pkg_burst.pwl).
.include bench/pkg.sp
.csparam vddq_c = {vddq}
Vbq vddq_b 0 {vddq}
Vbd vdd_b 0 {vdd}
X1 vddq_b 0 vdd_b 0 vddq1 vssq1 vdd1 vss1 pkg
X2 vddq_b 0 vdd_b 0 vddq2 vssq2 vdd2 vss2 pkg
X3 vddq_b 0 vdd_b 0 vddq3 vssq3 vdd3 vss3 pkg
Izq vddq1 vssq1 dc 0 ac 1
Izd vdd2 vss2 dc 0 ac 1
a_prbs %vd [dp 0] fs_prbs
.model fs_prbs filesource (file="pkg_prbs.pwl" amploffset=[0] amplscale=[1] timeoffset=0 timescale=1
+ timerelative=false amplstep=false)
a_burst %vd [db 0] fs_burst
.model fs_burst filesource (file="pkg_burst.pwl" amploffset=[0] amplscale=[1] timeoffset=0 timescale=1
+ timerelative=false amplstep=false)
Gp vddq1 0 dp 0 0.1
Gb vddq3 0 db 0 0.1
.control
set wr_singlescale
set wr_vecnames
ac dec 200 1meg 2g
let zq = mag(v(vddq1)-v(vssq1))
let zd = mag(v(vdd2)-v(vss2))
meas ac pkg_zq_peak_ohm max zq
meas ac pkg_zq_peak_hz max_at zq
meas ac pkg_zd_peak_ohm max zd
meas ac pkg_zd_peak_hz max_at zd
let pkg_zq_peak_mhz = pkg_zq_peak_hz/1e6
let pkg_zd_peak_mhz = pkg_zd_peak_hz/1e6
echo "pkg_zq_peak_ohm = $&pkg_zq_peak_ohm"
echo "pkg_zq_peak_mhz = $&pkg_zq_peak_mhz"
echo "pkg_zd_peak_ohm = $&pkg_zd_peak_ohm"
echo "pkg_zd_peak_mhz = $&pkg_zd_peak_mhz"
tran 1p 64n 0 5p
let vq1 = v(vddq1)-v(vssq1)
let vq3 = v(vddq3)-v(vssq3)
meas tran q1max max vq1 from=32n to=64n
meas tran q1min min vq1 from=32n to=64n
meas tran q3max max vq3 from=32n to=64n
meas tran q3min min vq3 from=32n to=64n
let pkg_prbs_pp_mv = (q1max - q1min)*1e3
let pkg_prbs_droop_mv = (vddq_c - q1min)*1e3
let pkg_burst_pp_mv = (q3max - q3min)*1e3
let pkg_burst_droop_mv = (vddq_c - q3min)*1e3
echo "pkg_prbs_pp_mv = $&pkg_prbs_pp_mv"
echo "pkg_prbs_droop_mv = $&pkg_prbs_droop_mv"
echo "pkg_burst_pp_mv = $&pkg_burst_pp_mv"
echo "pkg_burst_droop_mv = $&pkg_burst_droop_mv"
wrdata pkg_tran.txt vq1 vq3
echo "deck_done = 1"
.endc
.end
