* okepor RESET_N drive, pull-down asserted at VDD 0.6 V and pull-up released at vdd
.include ../circuits/okepor.spice

* 1.32 V/ms up to 0.6 V, under every falling trip, a hold, then on to vdd
vsrc src 0 pwl(0 0 454.5u 0.6 600u 0.6 {600u+(vdd-0.6)/1320} {vdd})
rsupply src vdd 10
* The pin sees the core domain's decoupling, which any chip supply has. A bare
* 10 ohm line into the 46 fF of the schematic's vdd made a 0.5 ps pole.
cdecouple vdd 0 100p
xdut vdd 0 reset_n por bod_n okepor
cload reset_n 0 1p
cpor por 0 1p
cbod bod_n 0 1p

* RESET_N swept 20 mV either side of 0.2 x 0.6 V and of 0.8 vdd at 1 mV/us,
* so the 1 pF takes 1 nA. Nothing inside the core reads reset_n.
vforce reset_n 0 pwl(0 0 500u 0 520u 0.1 560u 0.14 580u 0
+ 1.08m 0 1.1m {0.8*vdd-0.02} 1.14m {0.8*vdd+0.02} 1.16m 0)

.save v(src) v(vdd) v(reset_n) v(xdut.rst) i(vforce)

.control
* steps of 80 ns at most, so that truncation control sees the Schmitt trigger
* start to regenerate before one step carries it through
tran 0.5u 1.16m 0 80n

* a failed measure keeps the value it had, so each starts from -1, and the
* source's currents from 1 A of the wrong sign
let supply = -1
let i_down = 1
let i_down_low = 1
let i_down_high = 1
let i_up = -1
let i_up_low = -1
let i_up_high = -1
let vdd_down = -1
let vdd_up = -1
let rst_down = -1
let rst_up = -1
meas tran supply find v(src) at=1.1m
if supply lt 0
  echo "drive: no supply setting"
  quit 1
end
let up_point = 0.8 * supply
let up_low = up_point - 0.01
let up_high = up_point + 0.01
meas tran i_down find i(vforce) when v(reset_n)=0.12 rise=1 td=510u
meas tran i_down_low find i(vforce) when v(reset_n)=0.11 rise=1 td=510u
meas tran i_down_high find i(vforce) when v(reset_n)=0.13 rise=1 td=510u
meas tran i_up find i(vforce) when v(reset_n)=$&up_point rise=1 td=1.09m
meas tran i_up_low find i(vforce) when v(reset_n)=$&up_low rise=1 td=1.09m
meas tran i_up_high find i(vforce) when v(reset_n)=$&up_high rise=1 td=1.09m
meas tran vdd_down find v(vdd) at=540u
meas tran vdd_up find v(vdd) at=1.12m
meas tran rst_down find v(xdut.rst) at=540u
meas tran rst_up find v(xdut.rst) at=1.12m
let failed = (i_down gt 0) or (i_down_low gt 0) or (i_down_high gt 0)
let failed = failed or (i_up lt 0) or (i_up_low lt 0) or (i_up_high lt 0)
let failed = failed or (vdd_down lt 0) or (vdd_up lt 0) or (rst_down lt 0) or (rst_up lt 0)
if failed
  echo "drive: a measure failed, or a current has the wrong sign"
  quit 1
end

* asserted at 0.6 V (rst high) and released at vdd (rst low)
if (rst_down lt 0.8 * vdd_down) or (rst_up gt 0.2 * vdd_up)
  echo "drive: the detector is not in the state under test"
  quit 1
end

* currents at the pin, and the slope resistance over 10 mV either side
let pull_down_ua = -i_down * 1e6
let pull_down_kohm = 0.02 / (i_down_low - i_down_high) / 1000
let pull_up_ua = i_up * 1e6
let pull_up_kohm = 0.02 / (i_up_low - i_up_high) / 1000
print vdd_down pull_down_ua pull_down_kohm vdd_up pull_up_ua pull_up_kohm
.endc
.end
