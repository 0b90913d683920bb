* okepor brown-out response on a 100 us supply ramp down from vdd
.include ../circuits/okepor.spice

* vdd, then down at rate (V/s) to 0.78 V, under every brown-out threshold that
* keeps its margin over the rising trip. The first run falls at 1.32 V/ms.
.param rate=1320
vsrc src 0 pwl(0 {vdd} 5u {vdd} {5u+(vdd-0.78)/rate} 0.78)
rsupply src vdd 10
* The pin sees the core domain's decoupling, which any chip supply has. A bare
* 10 ohm line into the 46 fF of the schematic's vdd made a 0.5 ps pole.
cdecouple vdd 0 100p
xdut vdd 0 reset_n por bod_n okepor
cload reset_n 0 1p
cpor por 0 1p
cbod bod_n 0 1p

bhalf half 0 v=v(vdd)/2
bratio ratio 0 v=v(bod_n)/max(v(vdd),1m)
* high once bod_n is under 0.1 VDD, to end each run there
bfallen fallen 0 v=(time > 5u) && (v(ratio) < 0.1) ? 1 : 0

.save v(vdd) v(bod_n) v(half) v(ratio) v(fallen)

.control
* falling threshold on the slow ramp; the run starts from the operating point
* at vdd, above every brown-out rising threshold, where released is the only
* state
stop when v(fallen) > 0.5
* steps of 80 ns at most, so that truncation control sees the Schmitt trigger
* start to regenerate before one step carries it through
tran 0.5u 0.42m 0 80n

* a failed measure keeps the value it had, so each starts from -1
let released_before = -1
let bod_fall_v = -1
meas tran released_before min v(ratio) from=0 to=5u
meas tran bod_fall_v find v(vdd) when v(bod_n)=v(half) fall=1
if (released_before lt 0) or (bod_fall_v lt 0)
  echo "bod_response: a measure failed on the slow ramp"
  quit 1
end
if released_before lt 0.8
  echo "bod_response: bod_n not released at vdd"
  quit 1
end
print bod_fall_v
set threshold = $&bod_fall_v

* same circuit, 100 us ramp; the stop holds for the first run only, so this
* one runs to its end
alterparam rate=13.2e3
reset
* steps of 50 ns at most on the 100 us ramp, where the regeneration is faster
tran 50n 46u 0 50n
let t_cross = -1
let t_asserted = -1
meas tran t_cross when v(vdd)=$threshold fall=1
meas tran t_asserted when v(ratio)=0.2 fall=1 td=5u
if (t_cross lt 0) or (t_asserted lt 0)
  echo "bod_response: a measure failed on the 100 us ramp"
  quit 1
end
let delay_us = (t_asserted - t_cross) * 1e6
print delay_us
.endc
.end
