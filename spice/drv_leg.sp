* drv_leg: one 240 ohm leg: NMOS pull-up from VDDQ, NMOS pull-down to VSSQ, 6 binary segments + base each
* not built yet: ports fixed, devices to come
.subckt drv_leg gpu0 gpu1 gpu2 gpu3 gpu4 gpu5 gpu6 gpd0 gpd1 gpd2 gpd3 gpd4 gpd5 gpd6 pad vddq vssq
.ends drv_leg
