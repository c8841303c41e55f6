VESTA-RETAIN bitcell read and write margins
.option klu bypass=1 trtol=1

xcell bl blb wl wwl vdda 0 bitcell
vdda vdda 0 {vdd}
vbl bl 0 {vdd}
vblb blb 0 {vdd}
vwl wl 0 {vdd}
ewwl wwl 0 wl 0 0

* FORCING
vforceq forceq 0 0
vforceqb forceqb 0 0
rforceq forceq xcell.q 1e12
rforceqb forceqb xcell.qb 1e12

.control
op
let supply = v(vdda)
print supply
alter rforceq resistance = 1m
dc vforceq 0 $&supply 1m
let iforce = -i(vforceq)
let iread = -i(vbl)
set wr_singlescale
set wr_vecnames
wrdata ncurve_q v(xcell.q) v(xcell.qb) iforce iread
.endc
.end
