# Register map

The slice's register block, `rtl/regs.sv`, on an APB-style bus clocked by the 500 MHz word clock.
Zero wait states (PREADY always high). Registers are 32 bits at byte addresses; bits not listed read 0
and ignore writes. PSLVERR (with no effect and PRDATA 0) answers an unmapped address, an address that
is not a multiple of 4, and a write to a read-only register. The header of `rtl/regs.sv` holds the
same map with the rules in full; `tb/rtl/regs_tb.sv` tests it (`make test`).

| addr | name | access | bits | reset |
|---|---|---|---|---|
| 0x00 | ZQ_CTRL | RW | [0] enable; [1] start (write 1: zq_en low one clock, then high; reads 0) | 0x00000000 |
| 0x04 | ZQ_STATUS | RO | [0] busy, [1] done, [2] zq_open, [3] zq_short, [4] zq_rail, [5] zq_timeout, [6] zq_en, [9:8] code update pending for byte 1, 0 | inputs; 0x300 while both bytes wait after reset |
| 0x08 | ZQ_CODES | RO | [5:0] pull-down, [13:8] pull-up code from zq_top | inputs |
| 0x0C | CODE_OVR | RW | [5:0] pull-down override, [13:8] pull-up override, [16] pull-down override enable, [17] pull-up override enable | 0x00001F1F |
| 0x10 | CODE_STAGED | RO | [5:0] pull-down, [13:8] pull-up code given to the bytes' code registers | 0x00001F1F |
| 0x14 | WDQS0 | RW | byte 0: [5:0] write-DQS trim (delay-line code), [10:8] write-DQS launch, [14:12] write-DQ launch (ser16to8 shifts, UI) | 0x00000000 |
| 0x18 | WDQS1 | RW | byte 1: as WDQS0 | 0x00000000 |
| 0x1C | GATE0 | RW | byte 0: [7:0] read gate's opening, [15:8] its closing (first UI off), in UI from the read command: the gate is on for UIs [open, close) (train's gate_open, gate_close) | 0x00000000 |
| 0x20 | GATE1 | RW | byte 1: as GATE0 | 0x00000000 |
| 0x40 + 4i | DQi (i = 0..15) | RW | [5:0] read delay code of bit i, [11:8] whole-UI offset of bit i (deser, 0..15) | 0x00000000 |

DQ0..DQ7 belong to byte 0, DQ8..DQ15 to byte 1.

Code staging (DR-9): each side's code is its override while the override enable is set, else
zq_top's code. A change of either sets a pending update for both bytes; a byte's `code_ld` is high in a
clock only while its update is pending and its oe_dq, odt_dq, oe_dqs and odt_dqs are all off, so an
update waits while any of them is on. `code_hold` follows `code_ld` by one clock; the command logic
keeps that byte's oe and odt off while it is high.
