* okepor reset held from 0.6 V to 30 mV under the rising trip
.include ../circuits/okepor.spice

vsrc src 0 pwl(0 0 1m 1.32)
rsupply src vdd 10
* The pin sees the core domain's decoupling, which any chip supply has. A bare
* 10 ohm line into the 46 fF of the schematic's vdd made a 0.5 ps pole.
cdecouple vdd 0 100p
xdut vdd 0 reset_n okepor
cload reset_n 0 1p

bhalf half 0 v=v(vdd)/2
bratio ratio 0 v=v(reset_n)/max(v(vdd),1m)

.save v(vdd) v(reset_n) v(half) v(ratio)

.control
* steps of 80 ns at most, so that truncation control sees the Schmitt trigger
* start to regenerate before one step carries it through
tran 0.5u 0.85m 0 80n
meas tran t_start when v(vdd)=0.6 rise=1
meas tran t_release when v(reset_n)=v(half) rise=1 td=0.455m

* the ramp rises 1.32 mV/us, so 30 mV under the trip is 22.7 us before it
let t_stop = t_release - 22.73u
meas tran ratio_max max v(ratio) from=$&t_start to=$&t_stop
.endc
.end
