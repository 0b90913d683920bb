* okepor brown-out: supply ramp to vdd, a deep dip to 0.65 V, a shallow dip to 1.0 V and a dip between the trips
.include ../circuits/okepor.spice

* ramp, hold, deep dip, hold, shallow dip, hold, dip to level, each dip with
* 10 us edges and 50 us flat. level is set from the rising trip of the first
* run, 15 mV above it, so under the brown-out falling threshold that keeps its
* 30 mV margin and above RESET_N's falling trip.
.param level=1.0
vsrc src 0 pwl(0 0 1m {vdd} 1.2m {vdd} 1.21m 0.65 1.26m 0.65 1.27m {vdd}
+ 1.4m {vdd} 1.41m 1.0 1.46m 1.0 1.47m {vdd}
+ 1.6m {vdd} 1.61m {level} 1.66m {level} 1.67m {vdd})
rsupply src vdd 10
* The pin sees the core domain's decoupling, which any chip supply has. A bare
* 10 ohm line into the 46 fF of the schematic's vdd made a 0.5 ps pole.
cdecouple vdd 0 100p
xdut vdd 0 reset_n por bod_n okepor
cload reset_n 0 1p
cpor por 0 1p
cbod bod_n 0 1p

bhalf half 0 v=v(vdd)/2
bratio ratio 0 v=v(reset_n)/max(v(vdd),1m)
bbodratio bod_ratio 0 v=v(bod_n)/max(v(vdd),1m)
* high once RESET_N is released on the ramp, to end the first run there
breleased released 0 v=(time > 0.5m) && (v(ratio) > 0.8) ? 1 : 0

.save v(vdd) v(reset_n) v(bod_n) v(half) v(ratio) v(bod_ratio) v(released)

.control
* rising trip on the ramp; the stop holds for this run only
stop when v(released) > 0.5
* steps of 80 ns at most, so that truncation control sees the Schmitt trigger
* start to regenerate before one step carries it through
tran 1u 1m 0 80n
* a failed measure keeps the value it had, so each starts from -1
let rise_v = -1
meas tran rise_v find v(vdd) when v(reset_n)=v(half) rise=1 td=0.455m
if rise_v lt 0
  echo "brownout: no rising trip on the ramp"
  quit 1
end
let level_v = rise_v + 0.015
print level_v
alterparam level = $&level_v
reset

* the whole stimulus with the dip to level
tran 1u 1.75m 0 80n
let t_up = -1
let dip_assert_v = -1
let reset_ramp = -1
let vdd_ramp = -1
let bod_ramp = -1
let ratio_dip = -1
let bod_ratio_dip = -1
let reset_after = -1
let bod_after = -1
let vdd_after = -1
let ratio_shallow = -1
let bod_shallow_after = -1
let ratio_level = -1
let bod_ratio_level = -1
let bod_level_after = -1
* the ratios of an asserted output can read a hair under 0, so those fail
* only under -0.5
meas tran t_up when v(vdd)=0.6 rise=1
meas tran dip_assert_v find v(vdd) when v(reset_n)=v(half) fall=1 td=1.2m
meas tran reset_ramp find v(reset_n) at=1.19m
meas tran vdd_ramp find v(vdd) at=1.19m
meas tran bod_ramp find v(bod_ratio) at=1.19m
meas tran ratio_dip find v(ratio) at=1.26m
meas tran bod_ratio_dip find v(bod_ratio) at=1.26m
meas tran reset_after find v(reset_n) at=1.39m
meas tran bod_after find v(bod_n) at=1.39m
meas tran vdd_after find v(vdd) at=1.39m
meas tran ratio_shallow min v(ratio) from=1.4m to=1.6m
meas tran bod_shallow_after find v(bod_ratio) at=1.59m
meas tran ratio_level min v(ratio) from=1.6m to=1.75m
meas tran bod_ratio_level find v(bod_ratio) at=1.66m
meas tran bod_level_after find v(bod_ratio) at=1.74m
let failed = (t_up lt 0) or (dip_assert_v lt 0) or (reset_ramp lt 0) or (vdd_ramp lt 0) or (bod_ramp lt 0)
let failed = failed or (ratio_dip lt -0.5) or (bod_ratio_dip lt -0.5) or (reset_after lt 0) or (bod_after lt 0)
let failed = failed or (vdd_after lt 0) or (ratio_shallow lt 0) or (bod_shallow_after lt 0)
let failed = failed or (ratio_level lt 0) or (bod_ratio_level lt -0.5) or (bod_level_after lt 0)
if failed
  echo "brownout: a measure failed"
  quit 1
end

* edges of RESET_N and bod_n across VDD/2 once VDD has passed 0.6 V
let above = v(reset_n) gt v(half)
let bod_above = v(bod_n) gt v(half)
let last = length(above) - 1
let before = length(above) - 2
let now = above[1,$&last]
let earlier = above[0,$&before]
let bod_now = bod_above[1,$&last]
let bod_earlier = bod_above[0,$&before]
let moment = time[1,$&last]
let rises = now and not(earlier)
let falls = earlier and not(now)
let bod_rises = bod_now and not(bod_earlier)
let bod_falls = bod_earlier and not(bod_now)
let ramp = (moment ge t_up) and (moment lt 1.2m)
let deep = (moment ge 1.2m) and (moment lt 1.4m)
let shallow = (moment ge 1.4m) and (moment lt 1.6m)
let between = moment ge 1.6m
* the counts come from a mean times a length, so compare them with a margin
let ramp_releases = mean(rises and ramp) * length(rises)
let ramp_asserts = mean(falls and ramp) * length(falls)
let deep_releases = mean(rises and deep) * length(rises)
let deep_asserts = mean(falls and deep) * length(falls)
let shallow_edges = mean((rises or falls) and shallow) * length(rises)
let level_edges = mean((rises or falls) and between) * length(rises)
print ramp_releases ramp_asserts deep_releases deep_asserts shallow_edges level_edges
let bod_ramp_rises = mean(bod_rises and ramp) * length(rises)
let bod_ramp_falls = mean(bod_falls and ramp) * length(rises)
let bod_deep_rises = mean(bod_rises and deep) * length(rises)
let bod_deep_falls = mean(bod_falls and deep) * length(rises)
let bod_shallow_rises = mean(bod_rises and shallow) * length(rises)
let bod_shallow_falls = mean(bod_falls and shallow) * length(rises)
let bod_level_rises = mean(bod_rises and between) * length(rises)
let bod_level_falls = mean(bod_falls and between) * length(rises)
print bod_ramp_rises bod_ramp_falls bod_deep_rises bod_deep_falls
print bod_shallow_rises bod_shallow_falls bod_level_rises bod_level_falls

* both released once after the ramp
let released = (ramp_releases gt 0.5) and (ramp_releases lt 1.5) and (ramp_asserts lt 0.5)
let released = released and (reset_ramp gt 0.8 * vdd_ramp)
let released = released and (bod_ramp_rises gt 0.5) and (bod_ramp_rises lt 1.5) and (bod_ramp_falls lt 0.5)
let released = released and (bod_ramp gt 0.8)
* both asserted and released once in the deep dip
let cycled = (deep_asserts gt 0.5) and (deep_asserts lt 1.5) and (deep_releases gt 0.5) and (deep_releases lt 1.5)
let cycled = cycled and (ratio_dip lt 0.2) and (reset_after gt 0.8 * vdd_after)
let cycled = cycled and (bod_deep_falls gt 0.5) and (bod_deep_falls lt 1.5)
let cycled = cycled and (bod_deep_rises gt 0.5) and (bod_deep_rises lt 1.5)
let cycled = cycled and (bod_ratio_dip lt 0.2) and (bod_after gt 0.8 * vdd_after)
* RESET_N untouched by the shallow dip; bod_n may follow it once and is released after it
let kept = (shallow_edges lt 0.5) and (ratio_shallow gt 0.8)
let kept = kept and (bod_shallow_rises lt 1.5) and (bod_shallow_falls lt 1.5) and (bod_shallow_after gt 0.8)
* bod_n asserted and released once in the dip to level, RESET_N untouched
let warned = (level_edges lt 0.5) and (ratio_level gt 0.8)
let warned = warned and (bod_level_falls gt 0.5) and (bod_level_falls lt 1.5)
let warned = warned and (bod_level_rises gt 0.5) and (bod_level_rises lt 1.5)
let warned = warned and (bod_ratio_level lt 0.2) and (bod_level_after gt 0.8)
let ok = released and cycled and kept and warned
print ok dip_assert_v

linearize v(vdd) v(reset_n)
set wr_singlescale
set wr_vecnames
wrdata brownout.dat v(vdd) v(reset_n)
.endc
.end
