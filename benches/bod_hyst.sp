* okepor brown-out hysteresis on a 10 ms ramp up to 1.16 V and back
.include ../circuits/okepor.spice

* The ramp rises at 1.32 V/ms to 0.78 V and goes on at 0.132 V/ms, the rate of
* the 10 ms ramp. 0.78 V is the lowest rising trip that the rise_trip row
* allows, so it lies under every brown-out threshold that keeps its margin and
* above the detector's start-up, and the fast part saves 5.3 ms of run.
.param start=0.78 top=1.16 fast=1320 slow=132
vsrc src 0 pwl(0 0 {start/fast} {start} {start/fast+(top-start)/slow} {top}
+ {start/fast+2*(top-start)/slow} {start})
rsupply src vdd 10
* The pin sees the core domain's decoupling, which any chip supply has. A bare
* 10 ohm line into the 46 fF of the schematic's vdd made a 0.5 ps pole.
cdecouple vdd 0 100p
xdut vdd 0 reset_n por bod_n okepor
cload reset_n 0 1p
cpor por 0 1p
cbod bod_n 0 1p

bhalf half 0 v=v(vdd)/2
* high once bod_n has fallen on the way down, to end the run there
bfallen fallen 0 v=(time > {start/fast+(top-start)/slow}) && (v(bod_n) < 0.1*v(vdd)) ? 1 : 0

.save v(vdd) v(bod_n) v(half) v(fallen)

.control
stop when v(fallen) > 0.5
* steps of 80 ns at most, so that truncation control sees the Schmitt trigger
* start to regenerate before one step carries it through
tran 5u 6.35m 0 80n

* the slow part starts at 0.591 ms and turns at 3.470 ms; a failed measure
* keeps the value it had, so each starts from -1
let bod_rise_v = -1
let bod_fall_v = -1
meas tran bod_rise_v find v(vdd) when v(bod_n)=v(half) rise=1 td=0.591m
meas tran bod_fall_v find v(vdd) when v(bod_n)=v(half) fall=1 td=3.47m
if (bod_rise_v lt 0) or (bod_fall_v lt 0)
  echo "bod_hyst: a measure failed"
  quit 1
end

let width_mv = (bod_rise_v - bod_fall_v) * 1000
print width_mv
.endc
.end
