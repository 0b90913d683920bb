* okepor whole detector and its brown-out output on a ramp to vdd, a hold and a ramp back to 0
.include ../circuits/okepor.spice

vsrc src 0 pwl(0 0 1m {vdd} 1.2m {vdd} 2.2m 0)
rsupply src vdd 10
* The pin sees the core domain's decoupling, which any chip supply has. A bare
* 10 ohm line into the 46 fF of the schematic's vdd made a 0.5 ps pole.
cdecouple vdd 0 100p
xdut vdd 0 reset_n por bod_n okepor
cload reset_n 0 1p
cpor por 0 1p
cbod bod_n 0 1p
bhalf half 0 v=v(vdd)/2

.save v(vdd) v(reset_n) v(por) v(bod_n) v(half)

.control
* steps of 80 ns at most, so that truncation control sees the Schmitt trigger
* start to regenerate before one step carries it through
tran 0.5u 1.9m 0 80n

* window from VDD 0.6 V up to VDD 0.6 V down; a failed measure keeps the
* value it had, so each starts from -1. RESET_N can read a few tens of nV
* under 0 V while asserted, so its values fail only under -0.5 V.
let t_up = -1
let t_down = -1
let reset_up = -1
let reset_down = -1
let reset_hold = -1
let vdd_hold = -1
meas tran t_up when v(vdd)=0.6 rise=1
meas tran t_down when v(vdd)=0.6 fall=1
meas tran reset_up find v(reset_n) at=t_up
meas tran reset_down find v(reset_n) at=t_down
meas tran reset_hold find v(reset_n) at=1.19m
meas tran vdd_hold find v(vdd) at=1.19m
let failed = (t_up lt 0) or (t_down lt 0) or (reset_up lt -0.5) or (reset_down lt -0.5)
let failed = failed or (reset_hold lt 0) or (vdd_hold lt 0)
if failed
  echo "function: a measure failed"
  quit 1
end

* edges of RESET_N across VDD/2 inside the window
let above = v(reset_n) gt v(half)
let last = length(above) - 1
let before = length(above) - 2
let now = above[1,$&last]
let earlier = above[0,$&before]
let moment = time[1,$&last]
let inside = (moment ge t_up) and (moment le t_down)
let rises = (now and not(earlier)) and inside
let falls = (earlier and not(now)) and inside
let releases = mean(rises) * length(rises)
let asserts = mean(falls) * length(falls)
print releases asserts

* asserted at 0.6 V both ways, released high at vdd, one edge each way
let held_up = reset_up lt 0.12
let held_down = reset_down lt 0.12
let high = reset_hold gt 0.8 * vdd_hold
* the counts come from a mean times a length, so compare them with a margin
let one_release = (releases gt 0.5) and (releases lt 1.5)
let one_assert = (asserts gt 0.5) and (asserts lt 1.5)
let ok = held_up and held_down and high and one_release and one_assert
print ok

* bod_n low wherever RESET_N is, and one edge of bod_n each way, in the window
let reset_low = not(v(reset_n) gt v(half))
let bod_high = v(bod_n) gt v(half)
let window = (time ge t_up) and (time le t_down)
let order_breaks = mean(reset_low and bod_high and window) * length(window)
let bod_above = bod_high[1,$&last]
let bod_earlier = bod_high[0,$&before]
let bod_rises = mean((bod_above and not(bod_earlier)) and inside) * length(inside)
let bod_falls = mean((bod_earlier and not(bod_above)) and inside) * length(inside)

* por over VDD/2 exactly when RESET_N is under it, but for the inverter's delay
* at each edge of RESET_N; 100 ns bounds the two edges' lags into 1 pF
let por_high = v(por) gt v(half)
let same = (por_high and above) or (not(por_high) and not(above))
let step = time[1,$&last] - time[0,$&before]
let por_same_ns = mean(step * same[0,$&before] * inside) * length(step) * 1e9
print order_breaks bod_rises bod_falls por_same_ns

let ordered = (order_breaks lt 0.5) and (bod_rises gt 0.5) and (bod_rises lt 1.5)
let ordered = ordered and (bod_falls gt 0.5) and (bod_falls lt 1.5)
let order_ok = ordered and (por_same_ns lt 100)
print order_ok
.endc
.end
