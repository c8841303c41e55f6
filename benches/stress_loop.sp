VESTA-RETAIN header loop gain and stress drop with the array as load
.option klu num_threads=1
.include $ROOT/spice/array.spice
.include $ROOT/spice/array_nodeset.inc

* SUPPLIES AND MODE
vdd vdd 0 {vdd}
vstress stress 0 {vdd}
vref vref_source 0 {vdd-0.15}
rref vref_source vref 1k

* HEADER AND ARRAY
* Wordlines and the replica line low, PCHB low so the bitlines sit precharged at VDD
xheader vdd vdda stress vref 0 header
xarray bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 vdda vdd 0 array

* HEADER STARTING POINT
* The settling transient and Newton both start from these values and the cells' nodesets. Gmin
* stepping stays off, since at ff 1.6 V 0 C it dropped the nodesets and left every cell at its midpoint.
* The gate sits 0.66 V below VDD at ff 70 C and 0.91 V at sf 0 C.
.nodeset v(vdda)={vdd-0.15} v(xheader.gate)={vdd-0.8}
.nodeset v(xheader.sense)={0.6*(vdd-0.15)} v(xheader.reftap)={0.6*(vdd-0.15)}
.nodeset v(xheader.diode)={vdd-0.95} v(xheader.mirror)={vdd-0.95}
.nodeset v(xheader.tail)=0.35 v(xheader.bias)=0.64

* MISMATCH SAMPLES
* Their row takes the drop alone, so they skip the loop gain.
.csparam sample={MC_MM_SWITCH}

* LOOP INJECTION
* The loop closes inside the header, so we break it at the VDDA divider's
* upper resistor (VDDA to SENSE) by Middlebrook's double injection. The series
* voltage injection is applied in its Norton form, a current across that
* resistor, and the resistor's value is taken from the operating point.
iseries vdda xheader.sense dc 0 ac 0
ishunt 0 vdda dc 0 ac 0

.save v(vdd) v(vdda) v(xheader.sense)
.save v(xarray.xr0c0.q) v(xarray.xr0c0.qb) v(xarray.xr7c8.q) v(xarray.xr7c8.qb)
.save v(xarray.xr15c15.q) v(xarray.xr15c15.qb) v(xarray.xleft0.q) v(xarray.xleft0.qb)
.save v(xarray.xreplica0.q) v(xarray.xreplica0.qb) v(xarray.xbottom15.q) v(xarray.xbottom15.qb)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* SETTLED OPERATING POINT
* A transient of the same circuit from the nodesets, so the point is a stable one at every corner.
* Its first step is a hundredth of the shorter of its step and a hundredth of its end. Keep it near
* 0.1 ns: at 0.5 ns three of 30 mismatch samples left a cell at its midpoint.
optran 0 0 0 20n 1u 0
op
let drop_mv = (v(vdd) - v(vdda)) * 1000
let split_r0c0 = abs(v(xarray.xr0c0.q) - v(xarray.xr0c0.qb))
let split_r7c8 = abs(v(xarray.xr7c8.q) - v(xarray.xr7c8.qb))
let split_r15c15 = abs(v(xarray.xr15c15.q) - v(xarray.xr15c15.qb))
let split_left0 = abs(v(xarray.xleft0.q) - v(xarray.xleft0.qb))
let split_replica0 = abs(v(xarray.xreplica0.q) - v(xarray.xreplica0.qb))
let split_bottom15 = abs(v(xarray.xbottom15.q) - v(xarray.xbottom15.qb))
let mismatch_sample = sample
wrdata operating_point drop_mv split_r0c0 split_r7c8 split_r15c15 split_left0 split_replica0 split_bottom15 mismatch_sample

if sample = 0
  * NEWTON OPERATING POINT
  * The loop gain is taken where Newton converges from the nodesets, which for a loop with the wrong
  * sign is its balanced point, so the sign test sees it. loop.py holds this point to the settled one.
  * Where Newton fails, as at ff 1.6 V 0 C, optran falls back on a transient from Newton's last
  * iterate, and loop.py holds that point to the settled one too.
  optran 1 0 0 20n 1u 0
  op
  let drop_mv = (v(vdd) - v(vdda)) * 1000
  let split_r0c0 = abs(v(xarray.xr0c0.q) - v(xarray.xr0c0.qb))
  let split_r7c8 = abs(v(xarray.xr7c8.q) - v(xarray.xr7c8.qb))
  let split_r15c15 = abs(v(xarray.xr15c15.q) - v(xarray.xr15c15.qb))
  let split_left0 = abs(v(xarray.xleft0.q) - v(xarray.xleft0.qb))
  let split_replica0 = abs(v(xarray.xreplica0.q) - v(xarray.xreplica0.qb))
  let split_bottom15 = abs(v(xarray.xbottom15.q) - v(xarray.xbottom15.qb))
  let resistance = abs((v(vdda) - v(xheader.sense)) / @r.xheader.xrsensetop.x0.rbody[i])
  wrdata newton_point drop_mv split_r0c0 split_r7c8 split_r15c15 split_left0 split_replica0 split_bottom15 resistance
  set newton = $curplot

  * SERIES INJECTION
  * A unit current across the resistor equals a series source of 'resistance' volts.
  alter iseries acmag=1
  ac dec 10 1 1e9
  let loop_voltage = -v(vdda) / (v(vdda) + {$newton}.resistance)
  set series = $curplot

  * SHUNT INJECTION
  alter iseries acmag=0
  alter ishunt acmag=1
  ac dec 10 1 1e9
  let load_current = (v(vdda) - v(xheader.sense)) / {$newton}.resistance
  let loop_current = -(load_current - 1) / load_current

  * LOOP GAIN
  * T is positive and real at low frequency for negative feedback.
  let loop = ({$series}.loop_voltage * loop_current - 1) / ({$series}.loop_voltage + loop_current + 2)
  let loop_re = real(loop)
  let loop_im = imag(loop)
  wrdata loop_gain loop_re loop_im
end
rusage totalcputime
.endc
.end
