* okepor release delay on a 100 us supply ramp
.include ../circuits/okepor.spice

.param ramp=1m
vsrc src 0 pwl(0 0 {ramp} 1.32)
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

.save v(vdd) v(reset_n) v(half) v(ratio)

.control
* trip on the slow ramp
* steps of 80 ns at most, so that truncation control sees the Schmitt trigger
* start to regenerate before one step carries it through
tran 0.5u 0.85m 0 80n
let t_release = -1
let rise_v = -1
meas tran t_release when v(reset_n)=v(half) rise=1 td=0.455m
meas tran rise_v find v(vdd) at=t_release
if (t_release lt 0) or (rise_v lt 0)
  echo "release: no trip on the 1 ms ramp"
  quit 1
end
set trip = $&rise_v

* same circuit, 100 us ramp
alterparam ramp=100u
reset
* steps of 50 ns at most on the 100 us ramp, where the regeneration is faster
tran 50n 100u 0 50n
let t_trip = -1
let t_fast = -1
meas tran t_trip when v(vdd)=$trip rise=1
meas tran t_fast when v(reset_n)=v(half) rise=1 td=45.5u
if (t_trip lt 0) or (t_fast lt 0)
  echo "release: a measure failed on the 100 us ramp"
  quit 1
end
let delay_us = (t_fast - t_trip) * 1e6
print delay_us

* highest VDD, before the release edge, at which RESET_N is over 0.2 VDD or
* over 0.1 V. The edge is the last sample to rise over the bound, taken from
* the samples because a measured time keeps only seven digits.
let over_ratio = v(ratio) gt 0.2
let over_abs = v(reset_n) gt 0.1
let last = length(time) - 1
let before = length(time) - 2
let moment = time[1,$&last]
let edge_ratio = vecmax(moment * (over_ratio[1,$&last] and not(over_ratio[0,$&before])))
let edge_abs = vecmax(moment * (over_abs[1,$&last] and not(over_abs[0,$&before])))
if (edge_ratio le 0) or (edge_abs le 0)
  echo "release: no release edge"
  quit 1
end
let lowest_valid_v = vecmax(v(vdd) * (over_ratio and (time lt edge_ratio)))
let lowest_valid_abs_v = vecmax(v(vdd) * (over_abs and (time lt edge_abs)))
print lowest_valid_v lowest_valid_abs_v
.endc
.end
