VESTA-RETAIN sense amplifier input offset
.option klu bypass=1 trtol=1
.option num_threads=1

* Only the lower bitline falls from VDD, as in a read, so the split is BL minus BLB.
.param split=0
.param drop_bl={max(0, -split)}
.param drop_blb={max(0, split)}

* SUPPLY
vdd vdd 0 {vdd}

* BITLINES
vbl bl_source 0 pwl(0 {vdd} 1n {vdd} 3n {vdd - drop_bl})
vblb blb_source 0 pwl(0 {vdd} 1n {vdd} 3n {vdd - drop_blb})
rbl bl_source bl 1k
rblb blb_source blb 1k
cbl bl 0 40f
cblb blb 0 40f

* SENSE ENABLE
vsae sae_source 0 pwl(0 0 5n 0 5.5n {vdd} 17n {vdd} 17.5n 0)
rsae sae_source sae 1k

xsa bl blb sae q vdd 0 sa
cq q 0 10f

* Q starts low in every trial, so the operating point never leaves the output latch balanced.
* A split that has not resolved when SAE falls then reads 0, and SAE stays high for 12 ns to keep
* that band well under a millivolt.
.ic v(xsa.lq)=0 v(xsa.lqb)={vdd}
.csparam supply={vdd}

.control
save q
set trials = offset_trials
echo "split_v decision" > $trials
let low = -0.15
let high = 0.15

* BRACKET AND BISECTION
let step = 0
while step < 12
  if step = 0
    let split = low
  else
    if step = 1
      let split = high
    else
      let split = (low + high) / 2
    end
  end
  alterparam split = $&split
  reset
  tran 20p 20n 0 50p
  let decision = v(q)[length(v(q)) - 1] gt 0.5 * supply
  echo "$&split $&decision" >> $trials
  if step > 1
    if decision = 1
      let high = split
    else
      let low = split
    end
  end
  let step = step + 1
end
rusage totalcputime
.endc
.end
