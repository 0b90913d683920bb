* okepor brown-out: supply ramp to vdd, a deep dip to 0.65 V and a shallow dip to 1.0 V
.include ../circuits/okepor.spice

* ramp, hold, deep dip, hold, shallow dip, each dip with 10 us edges and 50 us flat
vsrc src 0 pwl(0 0 1m {vdd} 1.2m {vdd} 1.21m 0.65 1.26m 0.65 1.27m {vdd}
+ 1.4m {vdd} 1.41m 1.0 1.46m 1.0 1.47m {vdd})
rsupply src vdd 10
* The pin sees the core domain's decoupling, which any chip supply has. A bare
* 10 ohm line into the 46 fF of the schematic's vdd made a 0.5 ps pole.
cdecouple vdd 0 100p
xdut vdd 0 reset_n okepor
cload reset_n 0 1p

bhalf half 0 v=v(vdd)/2
bratio ratio 0 v=v(reset_n)/max(v(vdd),1m)

.save v(vdd) v(reset_n) v(half) v(ratio)

.control
* steps of 80 ns at most, so that truncation control sees the Schmitt trigger
* start to regenerate before one step carries it through
tran 1u 1.55m 0 80n

* a failed measure keeps the value it had, so each starts from -1
let t_up = -1
let dip_assert_v = -1
let reset_ramp = -1
let vdd_ramp = -1
let ratio_dip = -1
let reset_after = -1
let vdd_after = -1
let ratio_shallow = -1
meas tran t_up when v(vdd)=0.6 rise=1
meas tran dip_assert_v find v(vdd) when v(reset_n)=v(half) fall=1 td=1.2m
meas tran reset_ramp find v(reset_n) at=1.19m
meas tran vdd_ramp find v(vdd) at=1.19m
meas tran ratio_dip find v(ratio) at=1.26m
meas tran reset_after find v(reset_n) at=1.39m
meas tran vdd_after find v(vdd) at=1.39m
meas tran ratio_shallow min v(ratio) from=1.4m to=1.55m
let failed = (t_up lt 0) or (dip_assert_v lt 0) or (reset_ramp lt 0) or (vdd_ramp lt 0)
let failed = failed or (ratio_dip lt 0) or (reset_after lt 0) or (vdd_after lt 0) or (ratio_shallow lt 0)
if failed
  echo "brownout: a measure failed"
  quit 1
end

* edges of RESET_N across VDD/2 once VDD has passed 0.6 V
let above = v(reset_n) gt v(half)
let last = length(above) - 1
let before = length(above) - 2
let now = above[1,$&last]
let earlier = above[0,$&before]
let moment = time[1,$&last]
let rises = now and not(earlier)
let falls = earlier and not(now)
let ramp = (moment ge t_up) and (moment lt 1.2m)
let deep = (moment ge 1.2m) and (moment lt 1.4m)
let shallow = moment ge 1.4m
* the counts come from a mean times a length, so compare them with a margin
let ramp_releases = mean(rises and ramp) * length(rises)
let ramp_asserts = mean(falls and ramp) * length(falls)
let deep_releases = mean(rises and deep) * length(rises)
let deep_asserts = mean(falls and deep) * length(falls)
let shallow_edges = mean((rises or falls) and shallow) * length(rises)
print ramp_releases ramp_asserts deep_releases deep_asserts shallow_edges

* released once after the ramp, asserted and released once in the deep dip, untouched by the shallow one
let released = (ramp_releases gt 0.5) and (ramp_releases lt 1.5) and (ramp_asserts lt 0.5)
let released = released and (reset_ramp gt 0.8 * vdd_ramp)
let cycled = (deep_asserts gt 0.5) and (deep_asserts lt 1.5) and (deep_releases gt 0.5) and (deep_releases lt 1.5)
let cycled = cycled and (ratio_dip lt 0.2) and (reset_after gt 0.8 * vdd_after)
let kept = (shallow_edges lt 0.5) and (ratio_shallow gt 0.8)
let ok = released and cycled and kept
print ok dip_assert_v

linearize v(vdd) v(reset_n)
set wr_singlescale
set wr_vecnames
wrdata brownout.dat v(vdd) v(reset_n)
.endc
.end
