* dly_cell: switched-load delay cell (ports chosen with dly_line)
* not built yet: ports fixed, devices to come
.subckt dly_cell in sel out vdd vss
.ends dly_cell
