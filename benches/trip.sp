* okepor rising trip on a 1 ms supply ramp
.include ../circuits/okepor.spice

* supply ramp 0 to 1.32 V in 1 ms through the supply line
vsrc src 0 pwl(0 0 1m 1.32)
rsupply src vdd 10
* The pin sees the core domain's decoupling, which any chip supply has. A bare
* 10 ohm line into the 46 fF of the schematic's vdd made a 0.5 ps pole.
cdecouple vdd 0 100p
xdut vdd 0 reset_n okepor
cload reset_n 0 1p

* half of the supply, the crossing reference
bhalf half 0 v=v(vdd)/2

.save v(vdd) v(reset_n) v(half)
* steps of 80 ns at most, so that truncation control sees the Schmitt trigger
* start to regenerate before one step carries it through
.tran 0.5u 0.85m 0 80n

* VDD is 0.6 V at 0.455 ms; crossings before then are not the trip
.meas tran rise_v find v(vdd) when v(reset_n)=v(half) rise=1 td=0.455m
.end
