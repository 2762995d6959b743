* predrv: staged codes (loaded on ck only while ld & !oe & !odt, DR-9), code gating, gate drive to VDD for 6 legs; gpu6/gpd6 the base segments
* not built yet: ports fixed, devices to come
.subckt predrv in oe odt ld ck pu0 pu1 pu2 pu3 pu4 pu5 pd0 pd1 pd2 pd3 pd4 pd5 gpu0 gpu1 gpu2 gpu3 gpu4 gpu5 gpu6 gpd0 gpd1 gpd2 gpd3 gpd4 gpd5 gpd6 vdd vss
.ends predrv
