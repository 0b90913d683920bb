* okepor rising trip and brown-out thresholds on a 1.32 V/ms supply ramp up and back down
.include ../circuits/okepor.spice

* 0 to 1.32 V per ms through the supply line, as the rising trip has always been
* taken, turning at a top above every brown-out rising threshold and falling at
* the same rate
.param top=1.16 bottom=0.75 rate=1320
vsrc src 0 pwl(0 0 {top/rate} {top} {(2*top-bottom)/rate} {bottom})
rsupply src vdd 10
* The pin sees the core domain's decoupling, which any chip supply has. A bare
* 10 ohm line into the 46 fF of the schematic's vdd made a 0.5 ps pole.
cdecouple vdd 0 100p
xdut vdd 0 reset_n por bod_n okepor
cload reset_n 0 1p
cpor por 0 1p
cbod bod_n 0 1p

* half of the supply, the crossing reference
bhalf half 0 v=v(vdd)/2
* high once bod_n has fallen on the way down, to end the run there
bfallen fallen 0 v=(time > {top/rate}) && (v(bod_n) < 0.1*v(vdd)) ? 1 : 0

.save v(vdd) v(reset_n) v(bod_n) v(half) v(fallen)

.control
stop when v(fallen) > 0.5
* steps of 80 ns at most, so that truncation control sees the Schmitt trigger
* start to regenerate before one step carries it through
tran 0.5u 1.19m 0 80n

* VDD is 0.6 V at 0.455 ms, and crossings before then are not the trip. The
* top is at 0.879 ms. A failed measure keeps the value it had, so each starts
* from -1.
let rise_v = -1
let bod_rise_v = -1
let bod_fall_v = -1
meas tran rise_v find v(vdd) when v(reset_n)=v(half) rise=1 td=0.455m
meas tran bod_rise_v find v(vdd) when v(bod_n)=v(half) rise=1 td=0.455m
meas tran bod_fall_v find v(vdd) when v(bod_n)=v(half) fall=1 td=0.879m
if (rise_v lt 0) or (bod_rise_v lt 0) or (bod_fall_v lt 0)
  echo "trip: a measure failed"
  quit 1
end

let bod_margin_mv = (bod_fall_v - rise_v) * 1000
print bod_margin_mv
* the run time, which a control block does not print by itself
rusage time
.endc
.end
