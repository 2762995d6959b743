* pad_strap: level above: a driver's output to its bump, via arrays and the M6 and M7 straps, R and C only
* The driver's output climbs from M1 to M6 through V1 to V5, the strap runs 5 um on M6 and on M7 in parallel
* (32 tracks each) with a V6 array joining them at either end, and V7 to V9 climb from M7 to the bump.
* The via arrays carry resistance only, scaled by wire_x like the wire's. Decks include this file and
* spice/wire.sp; doc/floorplan.md gives the arrays.
* lanes (default 1): this many straps in parallel, for aggressors that share a pattern.
.subckt pad_strap a b vss lanes=1
* driver end, M1 to M6
Rlow a m6a {(v1_rcut/v1_cuts + v2_rcut/v2_cuts + v3_rcut/v3_cuts + v4_rcut/v4_cuts + v5_rcut/v5_cuts)*wire_x/lanes}
Rj1 m6a m7a {v6_rcut/v6_cuts*wire_x/lanes}

* straps
X6 m6a m6b vss wire len=5 rum={m6_rum} cum={m6_cum} tracks={32*lanes}
X7 m7a m7b vss wire len=5 rum={m7_rum} cum={m7_cum} tracks={32*lanes}

* bump end, M7 to the bump
Rj2 m6b m7b {v6_rcut/v6_cuts*wire_x/lanes}
Rhigh m7b b {(v7_rcut/v7_cuts + v8_rcut/v8_cuts + v9_rcut/v9_cuts)*wire_x/lanes}
.ends pad_strap

* ohm per cut, from the flow's ASAP7 RC table. V9 has no row there; its cut is V8's (0.040 um, spacing
* 0.057 um in the kit's technology LEF), so it takes V8's figure.
.param v1_rcut=17.2 v2_rcut=17.2 v3_rcut=17.2 v4_rcut=11.8 v5_rcut=11.8
.param v6_rcut=8.2 v7_rcut=8.2 v8_rcut=6.3 v9_rcut=6.3

* cuts per array
.param v1_cuts=1024 v2_cuts=1024 v3_cuts=1024 v4_cuts=512 v5_cuts=512
.param v6_cuts=256 v7_cuts=256 v8_cuts=256 v9_cuts=256
