* okepor lowest supply with RESET_N valid on a 10 ms ramp
.include ../circuits/okepor.spice

* The rate of the slowest rated ramp, 0 to 1.32 V in 10 ms, up to vdd. At
* 105 C the 1 pF line needs that long to follow the buffer's leakage, so a
* 1 ms ramp reads low at slow.
vsrc src 0 pwl(0 0 {vdd/132} {vdd})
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
* steps of 80 ns at most, so that truncation control sees the Schmitt trigger
* start to regenerate before one step carries it through
tran 5u 8.5m 0 80n

* a failed measure keeps the value it had, so each starts from -1
let t_start = -1
let t_release = -1
let release_v = -1
meas tran t_start when v(vdd)=0.6 rise=1
meas tran t_release when v(reset_n)=v(half) rise=1 td=4.55m
meas tran release_v find v(vdd) at=t_release
if (t_start lt 0) or (t_release lt 0) or (release_v lt 0)
  echo "valid: a measure failed"
  quit 1
end

* held from 0.6 V to 30 mV under the trip, as the held bench on its 1 ms ramp
let t_stop = t_release - 227.3u
let ratio_max = -1
meas tran ratio_max max v(ratio) from=$&t_start to=$&t_stop
if ratio_max lt 0
  echo "valid: no ratio_max"
  quit 1
end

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
  echo "valid: no release edge"
  quit 1
end
let lowest_valid_v = vecmax(v(vdd) * (over_ratio and (time lt edge_ratio)))
let lowest_valid_abs_v = vecmax(v(vdd) * (over_abs and (time lt edge_abs)))
print lowest_valid_v lowest_valid_abs_v
.endc
.end
