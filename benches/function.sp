* okepor whole detector on a ramp to vdd, a hold and a ramp back to 0
.include ../circuits/okepor.spice

vsrc src 0 pwl(0 0 1m {vdd} 1.2m {vdd} 2.2m 0)
rsupply src vdd 10
* The pin sees the core domain's decoupling, which any chip supply has. A bare
* 10 ohm line into the 46 fF of the schematic's vdd made a 0.5 ps pole.
cdecouple vdd 0 100p
xdut vdd 0 reset_n okepor
cload reset_n 0 1p
bhalf half 0 v=v(vdd)/2

.save v(vdd) v(reset_n) v(half)

.control
* steps of 80 ns at most, so that truncation control sees the Schmitt trigger
* start to regenerate before one step carries it through
tran 0.5u 1.9m 0 80n

* window from VDD 0.6 V up to VDD 0.6 V down
meas tran t_up when v(vdd)=0.6 rise=1
meas tran t_down when v(vdd)=0.6 fall=1
meas tran reset_up find v(reset_n) at=t_up
meas tran reset_down find v(reset_n) at=t_down
meas tran reset_hold find v(reset_n) at=1.19m
meas tran vdd_hold find v(vdd) at=1.19m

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
.endc
.end
