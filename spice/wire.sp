* wire: a long net of the byte as three pi sections, per-track R and C of one routing layer from the
* flow's ASAP7 RC table ($FLOW_HOME/platforms/asap7/setRC.tcl), both scaled by wire_x.
* tracks: minimum-width tracks in parallel, so R divides and C multiplies by it. doc/floorplan.md
* gives each net's layer, length and track count.
.subckt wire a b vss len=100 rum=12.53 cum=0.1470f tracks=1
.param rsec={rum*len*wire_x/(3*tracks)}
.param csec={cum*len*wire_x*tracks/3}
C0 a vss {csec/2}
R1 a n1 {rsec}
C1 n1 vss {csec}
R2 n1 n2 {rsec}
C2 n2 vss {csec}
R3 n2 b {rsec}
C3 b vss {csec/2}
.ends wire

* per-track figures of the layers the byte routes on (ohm/um, F/um)
.param m5_rum=19.30 m5_cum=0.1716f
.param m6_rum=11.86 m6_cum=0.1761f
.param m7_rum=12.53 m7_cum=0.1470f
