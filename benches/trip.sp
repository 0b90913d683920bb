* okepor rising trip and brown-out thresholds on a 1.32 V/ms supply ramp up and back down
.include ../circuits/okepor.spice

* The supply reaches 0.7 V in 10 us and ramps at 1.32 V/ms from there, the
* slope of the 1 ms ramp from 0 to 1.32 V. Every trip lies above 0.74 V and
* the dividers and comparator settle within a few us, so the trips are those
* of the whole 1 ms ramp (design notes, Supply ramp of the trip bench) at a
* third of its run time. 10 us after bod_n rises the ramp turns and falls at the
* same rate until bod_n falls.
.param rate=1320 rest=10u
vsrc src 0 pwl(0 0 10u 0.7 1m {0.7+rate*990u})
bturn turned src v=-2*rate*max(v(since) - rest, 0)
rsupply turned vdd 10
* The pin sees the core domain's decoupling, which any chip supply has. A bare
* 10 ohm line into the 46 fF of the schematic's vdd made a 0.5 ps pole.
cdecouple vdd 0 100p
xdut vdd 0 reset_n por bod_n okepor
cload reset_n 0 1p
cpor por 0 1p
cbod bod_n 0 1p

* half of the supply, the crossing reference
bhalf half 0 v=v(vdd)/2

* seconds since bod_n rose over half the supply above 0.7 V, counting on once
* the turn has begun
btimer 0 since i=(time > 10u) && ((v(bod_n) > v(half)) || (v(since) > rest)) ? 1 : 0
csince since 0 1
* a DC path, so that the operating point needs no transient fallback
rsince since 0 1e12

* high once bod_n has fallen on the way down, to end the run there
bfallen fallen 0 v=(v(since) > rest) && (v(bod_n) < 0.1*v(vdd)) ? 1 : 0

.save v(vdd) v(reset_n) v(bod_n) v(half) v(fallen)

.control
stop when v(fallen) > 0.5
* steps of 80 ns at most, so that truncation control sees the Schmitt trigger
* start to regenerate before one step carries it through
tran 0.5u 0.75m 0 80n

* crossings before VDD reaches 0.7 V at 10 us are not the trip; a failed
* measure keeps the value it had, so each starts from -1
let rise_v = -1
let bod_rise_v = -1
let t_bod_rise = -1
let bod_fall_v = -1
meas tran rise_v find v(vdd) when v(reset_n)=v(half) rise=1 td=10u
meas tran t_bod_rise when v(bod_n)=v(half) rise=1 td=10u
if t_bod_rise lt 0
  echo "trip: bod_n never rose"
  quit 1
end
meas tran bod_rise_v find v(vdd) at=t_bod_rise
meas tran bod_fall_v find v(vdd) when v(bod_n)=v(half) fall=1 td=$&t_bod_rise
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
