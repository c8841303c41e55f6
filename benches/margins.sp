VESTA-RETAIN bitcell read and write margins
.option num_threads=1
.param vstore=0
.csparam vsupply={vdd}

* CELL AND SUPPLIES
xcell bl blb wl wwl vdda 0 bitcell
vdda vdda 0 {vdd}
vbl bl 0 {vdd}
vblb blb 0 {vdd}
vwl wl 0 {vdd}
ewwl wwl 0 wl 0 0

* FORCING
* The forcing sources hang on 1 TOhm until a sweep lowers one resistor to 1 mOhm.
vforceq forceq 0 0
vforceqb forceqb 0 0
rforceq forceq xcell.q 1e12
rforceqb forceqb xcell.qb 1e12

* INITIAL STATE
* A symmetric cell may settle at its metastable point, so every sweep starts from a set state.
.nodeset v(xcell.q)={vstore} v(xcell.qb)={vdd-vstore}

.control
set wr_singlescale
set wr_vecnames

* SWEEP STEP
* The sweeps step 2 mV, and scripts/ncurve.py interpolates each crossing between its two points.
* Against 1 mV steps the margins moved by at most 0.2 mV at fs 1.0 V with 30 samples, in half the time.

* READ N-CURVES
alter rforceq resistance=1m
dc vforceq 0 $&vsupply 2m
* current into the forced node
let iforce = -i(vforceq)
wrdata ncurve_q v(xcell.q) iforce v(vdda)
alter rforceq resistance=1e12
alter rforceqb resistance=1m
dc vforceqb 0 $&vsupply 2m
let iforce = -i(vforceqb)
wrdata ncurve_qb v(xcell.qb) iforce v(vdda)

* WRITE ZERO INTO QB
* The DC sweep follows the stored state until it vanishes, which is the flip.
alter rforceqb resistance=1e12
alter ewwl gain=1
alter vblb dc=0
dc vwl 0 $&vsupply 2m
wrdata write_qb v(wl) v(xcell.qb) v(xcell.q) v(vdda)

* WRITE ZERO INTO Q
* Reset reloads the deck with q set to one. It undoes every alter and keeps the mismatch draw.
alterparam vstore=$&vsupply
reset
alter ewwl gain=1
alter vbl dc=0
dc vwl 0 $&vsupply 2m
wrdata write_q v(wl) v(xcell.q) v(xcell.qb) v(vdda)
rusage totalcputime
.endc
.end
