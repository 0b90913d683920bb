* okepor rising-trip and brown-out drift from -40 to 105 C
.include ../circuits/okepor.spice

* 0.7 V in 10 us, then the 1.32 V/ms slope of the 1 ms ramp from 0 to 1.32 V,
* which gives the trips of the whole ramp (design notes, Supply ramp of the
* trip bench)
vsrc src 0 pwl(0 0 10u 0.7 1m 2.0068)
rsupply src vdd 10
* The pin sees the core domain's decoupling, which any chip supply has. A bare
* 10 ohm line into the 46 fF of the schematic's vdd made a 0.5 ps pole.
cdecouple vdd 0 100p
xdut vdd 0 reset_n por bod_n okepor
cload reset_n 0 1p
cpor por 0 1p
cbod bod_n 0 1p
bhalf half 0 v=v(vdd)/2
* high once bod_n has risen, after RESET_N, to end each run there
brisen risen 0 v=(time > 10u) && (v(bod_n) > 0.9*v(vdd)) ? 1 : 0

.save v(vdd) v(reset_n) v(bod_n) v(half) v(risen)

* steps of 80 ns at most, so that truncation control sees the Schmitt trigger
* start to regenerate before one step carries it through
.control
let trips = vector(5)
let bod_rises = vector(5)
let temperatures = vector(5)
let temperatures[0] = -40
let temperatures[1] = 0
let temperatures[2] = 27
let temperatures[3] = 70
let temperatures[4] = 105
let index = 0
while index < 5
  let celsius = temperatures[index]
  option temp = $&celsius
  * until bod_n has risen, and at most up to 1.2 V, above every brown-out
  * rising threshold (1.159 V at slow_rlow, 105 C); a stop holds for one run
  * only, so it is set before each
  stop when v(risen) > 0.5
  tran 0.5u 0.3888m 0 80n
  let t_release = -1
  let trip_v = -1
  let bod_rise_v = -1
  meas tran t_release when v(reset_n)=v(half) rise=1 td=10u
  meas tran trip_v find v(vdd) at=t_release
  meas tran bod_rise_v find v(vdd) when v(bod_n)=v(half) rise=1 td=10u
  if (t_release lt 0) or (trip_v lt 0) or (bod_rise_v lt 0)
    echo "drift: a measure failed at $&celsius C"
    quit 1
  end
  echo "trip at $&celsius C = $&trip_v"
  echo "brown-out rise at $&celsius C = $&bod_rise_v"
  let trips[index] = trip_v
  let bod_rises[index] = bod_rise_v
  destroy tran1
  let index = index + 1
end
let drift_mv = (vecmax(trips) - vecmin(trips)) * 1000
let bod_drift_mv = (vecmax(bod_rises) - vecmin(bod_rises)) * 1000
print drift_mv bod_drift_mv
.endc
.end
