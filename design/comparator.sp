* okepor_comp alone at vdd 0.75 V with the Schmitt trigger as its load, resolving 10 mV each way
.include ../circuits/okepor_comp.spice
.include ../circuits/okepor_schmitt.spice

* supply ramped to 0.75 V at every corner
vsrc src 0 pwl(0 0 20u 0.75)
rsupply src vdd 10

* 10 mV about 0.2 V through 1 Mohm, swapped at 60 us
vplus plus 0 pwl(0 0.205 60u 0.205 61u 0.195)
vminus minus 0 pwl(0 0.195 60u 0.195 61u 0.205)
rplus plus inp 1meg
rminus minus inn 1meg

xdut vdd 0 inp inn out okepor_comp
xload vdd 0 out rst okepor_schmitt

* estimated wire loads, as in the whole detector
xwout out 0 cparasitic c=2f
xwrst rst 0 cparasitic c=8f

.save v(vdd) v(out)
* steps of 50 ns at most, the bound of the fastest regeneration of the Schmitt trigger
.tran 0.1u 120u 0 50n

.meas tran vhigh avg v(out) from=50u to=60u
.meas tran vlow avg v(out) from=110u to=120u
.meas tran vcell avg v(vdd) from=110u to=120u
.meas tran swing param='(vhigh-vlow)/vcell'
.end
