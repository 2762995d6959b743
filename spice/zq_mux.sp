* zq_mux: transistor input selects of the ZQ comparator: vinp from the ZQ pad or the replica mid node,
* vinn from VDDQ/2 or, for the rail checks, VDDQ/4 or 3 VDDQ/4
* not built yet: ports to be fixed with the zq bench
.subckt zq_mux zq mid selmid vref1 vref2 vref3 rlo rhi vinp vinn vdd vss
.ends zq_mux
