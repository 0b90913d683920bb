* okepor idle supply current at vdd
.include ../circuits/okepor.spice

vsrc src 0 pwl(0 0 100u {vdd})
rsupply src vdd 10
* The pin sees the core domain's decoupling, which any chip supply has. A bare
* 10 ohm line into the 46 fF of the schematic's vdd made a 0.5 ps pole.
cdecouple vdd 0 100p
xdut vdd 0 reset_n okepor
cload reset_n 0 1p

.save v(vdd) v(reset_n) i(vsrc)
* steps of 50 ns at most on the 100 us ramp, where the regeneration is faster
.tran 0.2u 300u 0 50n

* mean over 100 us, long after the release
.meas tran idd_mean avg i(vsrc) from=200u to=300u
.meas tran idd_ua param='-idd_mean*1e6'
.end
