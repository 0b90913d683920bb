* okepor brown-out hysteresis on the slope of a 10 ms ramp, up and back
.include ../circuits/okepor.spice

* The supply rises at 1.32 V/ms to 0.88 V, under every brown-out rising
* threshold at the locked corners, and goes on at 0.132 V/ms, the slope of the
* 10 ms ramp from 0 to 1.32 V. 100 us after bod_n rises the ramp turns and
* falls at the same rate until bod_n falls, so the fast start and the turn
* save most of the 10 ms run.
.param start=0.88 fast=1320 slow=132 rest=100u
vrise rise 0 pwl(0 0 {start/fast} {start} {start/fast+1/slow} {start+1})
bturn ramp rise v=-2*slow*max(v(since) - rest, 0)
rsupply ramp vdd 10
* The pin sees the core domain's decoupling, which any chip supply has. A bare
* 10 ohm line into the 46 fF of the schematic's vdd made a 0.5 ps pole.
cdecouple vdd 0 100p
xdut vdd 0 reset_n por bod_n okepor
cload reset_n 0 1p
cpor por 0 1p
cbod bod_n 0 1p

bhalf half 0 v=v(vdd)/2

* seconds since bod_n rose on the slow part, counting on once the turn has begun
btimer 0 since i=(time > {start/fast}) && ((v(bod_n) > v(half)) || (v(since) > rest)) ? 1 : 0
csince since 0 1
* a DC path, so that the operating point needs no transient fallback
rsince since 0 1e12

* high once bod_n has fallen on the way down, to end the run there
bfallen fallen 0 v=(v(since) > rest) && (v(bod_n) < 0.1*v(vdd)) ? 1 : 0

.save v(vdd) v(bod_n) v(half) v(fallen)

.control
stop when v(fallen) > 0.5
* steps of 80 ns at most, so that truncation control sees the Schmitt trigger
* start to regenerate before one step carries it through
tran 5u 5m 0 80n

* the slow part starts at 0.644 ms; a failed measure keeps the value it had,
* so each starts from -1
let bod_rise_v = -1
let t_bod_rise = -1
let bod_fall_v = -1
meas tran t_bod_rise when v(bod_n)=v(half) rise=1 td=0.667m
if t_bod_rise lt 0
  echo "bod_hyst: bod_n never rose"
  quit 1
end
meas tran bod_rise_v find v(vdd) at=t_bod_rise
meas tran bod_fall_v find v(vdd) when v(bod_n)=v(half) fall=1 td=$&t_bod_rise
if (bod_rise_v lt 0) or (bod_fall_v lt 0)
  echo "bod_hyst: a measure failed"
  quit 1
end

let width_mv = (bod_rise_v - bod_fall_v) * 1000
print width_mv
.endc
.end
