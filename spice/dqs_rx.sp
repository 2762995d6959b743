* dqs_rx: differential DQS receiver, PMOS input (CM about 0.125 V), output gated by `gate` (DR-8)
* not built yet: ports fixed, devices to come
.subckt dqs_rx dqs_t dqs_c gate out outb vdd vss
.ends dqs_rx
