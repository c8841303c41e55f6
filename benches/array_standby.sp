VESTA-RETAIN drawn array standby current
.option klu bypass=1 trtol=1 num_threads=1

* PRELOAD
* Checkerboard in the cells, zero in the replica and edge dummies.
.include $ROOT/spice/array_preload.inc

* SUPPLIES
vvdd vdd 0 {vdd}
vvdda vdda 0 {vdd}

* ARRAY
* Wordlines, RWL and PCHB low: cells held, precharge on, bitlines at VDD.
xarray bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 vdda vdd 0 array

.control
save i(vvdd) i(vvdda) v(bl0) v(xarray.xr0c0.q)
tran 1n 2u 0 20n
meas tran i_vdd avg i(vvdd) from=1u to=2u
meas tran i_vdda avg i(vvdda) from=1u to=2u
* a source that delivers reads negative
let i_standby_ua = -(i_vdd + i_vdda) * 1e6
echo "i_standby_ua = $&i_standby_ua"
rusage totalcputime
.endc

* PRELOAD CHECK
* No clock runs here, so the stored levels are read at the end of the run.
.csparam tbefore=2u
.include $ROOT/spice/array_preload_check.inc
.end
