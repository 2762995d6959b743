# Register map

The slice's register block, `rtl/regs.sv`, sits in `rtl/phy_slice.sv` on an APB-style bus clocked by
the 500 MHz word clock (PCLK), with zero wait states (PREADY always high). Registers are 32 bits at byte
addresses, and bits not listed read 0 and ignore writes. A write takes effect at the end of its access
phase, and PRDATA and PSLVERR are valid in the access phase. An unmapped address, an address that is
not a multiple of 4 and a write to a read-only register answer with PSLVERR, have no effect and read 0.
`tb/rtl/regs_tb.sv` tests the map in `make test`.

| addr | name | access | contents | reset |
|---|---|---|---|---|
| 0x00 | ZQ_CTRL | RW | calibration enable and start | 0x00000000 |
| 0x04 | ZQ_STATUS | RO | zq_top's state and flags, pending code updates | inputs; 0x300 while both bytes wait after reset |
| 0x08 | ZQ_CODES | RO | zq_top's codes | inputs |
| 0x0C | CODE_OVR | RW | override codes and their enables | 0x00001F1F |
| 0x10 | CODE_STAGED | RO | codes offered to the bytes' code registers | 0x00001F1F |
| 0x14 | WDQS0 | RW | byte 0's write-DQS trim and launches | 0x00000000 |
| 0x18 | WDQS1 | RW | byte 1's, as WDQS0 | 0x00000000 |
| 0x1C | GATE0 | RW | byte 0's read gate window | 0x00000000 |
| 0x20 | GATE1 | RW | byte 1's, as GATE0 | 0x00000000 |
| 0x40 + 4i | DQi (i = 0..15) | RW | read delay code and whole-UI offset of DQ bit i | 0x00000000 |

DQ0..DQ7 belong to byte 0, DQ8..DQ15 to byte 1.

## ZQ calibration

ZQ_CTRL (0x00):

| bits | field | function |
|---|---|---|
| [0] | enable | allows zq_en to rise; clearing it takes zq_en low at once |
| [1] | start | write 1 to start a calibration; reads 0 |

zq_en is the level given to `zq_top`, and its rising edge starts a calibration (zq_top ignores it while
busy). Writing start with enable set, in the same write or before, takes zq_en low for the clock after
the write and high the clock after that, so a start always makes a rising edge. zq_en then stays high,
and zq_top's done, flags and codes stay readable, until enable is cleared (zq_top then clears done).
Enable alone does not raise zq_en, and a start written with enable clear does nothing.

ZQ_STATUS (0x04):

| bits | field | function |
|---|---|---|
| [0] | busy | zq_top is calibrating |
| [1] | done | zq_top has finished |
| [2] | zq_open | RZQ open (the pad below VDDQ/4 at pull-down code 0) |
| [3] | zq_short | ZQ pin shorted to VDDQ (above 3 VDDQ/4 at pull-down code 63) |
| [4] | zq_rail | a code at a rail with RZQ present; the codes reached are staged |
| [5] | zq_timeout | no end within 1.9 us of the start |
| [6] | zq_en | the level given to zq_top |
| [9:8] | code_pend | a code update waits for byte 1, byte 0 |

On zq_open, zq_short or zq_timeout zq_top keeps the codes it staged before.

ZQ_CODES (0x08):

| bits | field | function |
|---|---|---|
| [5:0] | pd_code | pull-down code as zq_top staged it |
| [13:8] | pu_code | pull-up code as zq_top staged it |

## Code staging

CODE_OVR (0x0C):

| bits | field | function |
|---|---|---|
| [5:0] | ovr_pd | override pull-down code |
| [13:8] | ovr_pu | override pull-up code |
| [16] | ovr_pd_en | use ovr_pd instead of zq_top's pull-down code |
| [17] | ovr_pu_en | use ovr_pu instead of zq_top's pull-up code |

CODE_STAGED (0x10):

| bits | field | function |
|---|---|---|
| [5:0] | stg_pd | pull-down code offered to the bytes |
| [13:8] | stg_pu | pull-up code offered to the bytes |

Each side's code is its override while the override enable is set, else zq_top's code, and it is
registered in stg_pd and stg_pu. Any change of either sets a pending update for both bytes. A byte's
`code_ld` is high in a clock where its update is pending and its oe_dq, odt_dq, oe_dqs and odt_dqs are
all off, so an update waits while any of them is on; the update clears at the end of that clock unless
the codes changed again in it. `code_hold` follows `code_ld` by one clock, and the command logic keeps
that byte's oe and odt off while it is high, because the code bus to the farthest slice settles within
0.95 ns of the load (the lane's code run at ss_wire2, schematic). After reset both bytes have an update
pending, so the reset codes (011111) load once each byte is idle.

## Trained settings

WDQS0 (0x14) for byte 0, WDQS1 (0x18) for byte 1:

| bits | field | function |
|---|---|---|
| [5:0] | wdqs_trim | write-DQS delay-line code |
| [10:8] | wdqs_launch | whole-UI shift of write DQS in its ser16to8 |
| [14:12] | wdq_launch | whole-UI shift of the byte's DQ lanes in theirs |

GATE0 (0x1C) for byte 0, GATE1 (0x20) for byte 1:

| bits | field | function |
|---|---|---|
| [7:0] | gate_open | first UI of the read gate, counted from the read command |
| [15:8] | gate_close | first UI after it |

DQi (0x40 + 4i):

| bits | field | function |
|---|---|---|
| [5:0] | dq_dly | read delay-line code of bit i |
| [11:8] | dq_uioff | whole-UI offset of bit i's words in deser (0..15) |

The gate is on for UIs [gate_open, gate_close) of a controller read. For example GATE0 = 0x00001404
opens byte 0's gate on UI 4 and closes it after UI 19.

While a byte's `train` runs, its own settings drive the byte and these fields are not used. When it
ends, its `res_load` pulse loads its results into that byte's fields (WDQSn, GATEn and its eight DQi)
in one clock, so the next controller read uses the trained settings. Software can override any of them
afterwards with an ordinary write. If an APB write to one of the byte's registers lands in the clock
of the load, the write wins for that register and the load sets the byte's other fields.
