* okepor release delay on a 100 us supply ramp
.include ../circuits/okepor.spice

.param ramp=1m
vsrc src 0 pwl(0 0 {ramp} 1.32)
rsupply src vdd 10
xdut vdd 0 reset_n okepor
cload reset_n 0 1p
bhalf half 0 v=v(vdd)/2

.save v(vdd) v(reset_n) v(half)

.control
* trip on the slow ramp
tran 0.5u 0.85m 0 1u
meas tran t_release when v(reset_n)=v(half) rise=1 td=0.455m
meas tran rise_v find v(vdd) at=t_release
set trip = $&rise_v

* same circuit, 100 us ramp
alterparam ramp=100u
reset
tran 50n 100u 0 100n
meas tran t_trip when v(vdd)=$trip rise=1
meas tran t_fast when v(reset_n)=v(half) rise=1 td=45.5u
let delay_us = (t_fast - t_trip) * 1e6
print delay_us
.endc
.end
