* okepor release delay on a 100 us supply ramp
.include ../circuits/okepor.spice

.param ramp=1m
vsrc src 0 pwl(0 0 {ramp} 1.32)
rsupply src vdd 10
* The pin sees the core domain's decoupling, which any chip supply has. A bare
* 10 ohm line into the 46 fF of the schematic's vdd made a 0.5 ps pole.
cdecouple vdd 0 100p
xdut vdd 0 reset_n okepor
cload reset_n 0 1p
bhalf half 0 v=v(vdd)/2

.save v(vdd) v(reset_n) v(half)

.control
* trip on the slow ramp
* steps of 80 ns at most, so that truncation control sees the Schmitt trigger
* start to regenerate before one step carries it through
tran 0.5u 0.85m 0 80n
meas tran t_release when v(reset_n)=v(half) rise=1 td=0.455m
meas tran rise_v find v(vdd) at=t_release
set trip = $&rise_v

* same circuit, 100 us ramp
alterparam ramp=100u
reset
* steps of 50 ns at most on the 100 us ramp, where the regeneration is faster
tran 50n 100u 0 50n
meas tran t_trip when v(vdd)=$trip rise=1
meas tran t_fast when v(reset_n)=v(half) rise=1 td=45.5u
let delay_us = (t_fast - t_trip) * 1e6
print delay_us
.endc
.end
