* drv: level above: predrv + 6 x drv_leg = 40 ohm; DQ, DQS and ODT
* not built yet: ports fixed, devices to come
.subckt drv in oe odt ld ck pu0 pu1 pu2 pu3 pu4 pu5 pd0 pd1 pd2 pd3 pd4 pd5 pad vdd vss vddq vssq
.ends drv
