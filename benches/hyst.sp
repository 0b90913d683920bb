* okepor hysteresis on a 1 ms ramp up to 1.32 V and back
.include ../circuits/okepor.spice

vsrc src 0 pwl(0 0 1m 1.32 1.1m 1.32 2.1m 0)
rsupply src vdd 10
* The pin sees the core domain's decoupling, which any chip supply has. A bare
* 10 ohm line into the 46 fF of the schematic's vdd made a 0.5 ps pole.
cdecouple vdd 0 100p
xdut vdd 0 reset_n okepor
cload reset_n 0 1p
bhalf half 0 v=v(vdd)/2

.save v(vdd) v(reset_n) v(half)
* steps of 80 ns at most, so that truncation control sees the Schmitt trigger
* start to regenerate before one step carries it through
.tran 0.5u 1.7m 0 80n

.meas tran rise_v find v(vdd) when v(reset_n)=v(half) rise=1 td=0.455m
.meas tran fall_v find v(vdd) when v(reset_n)=v(half) fall=1 td=1.1m
.meas tran width_mv param='(rise_v-fall_v)*1000'
.end
