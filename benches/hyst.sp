* okepor hysteresis on a 1 ms ramp up to 1.32 V and back
.include ../circuits/okepor.spice

* 0.7 V in 10 us, then 1.32 V/ms up and down, as in the trip bench (design
* notes, Supply ramp of the trip bench)
vsrc src 0 pwl(0 0 10u 0.7 0.4797m 1.32 0.5797m 1.32 1.5797m 0)
rsupply src vdd 10
* The pin sees the core domain's decoupling, which any chip supply has. A bare
* 10 ohm line into the 46 fF of the schematic's vdd made a 0.5 ps pole.
cdecouple vdd 0 100p
xdut vdd 0 reset_n por bod_n okepor
cload reset_n 0 1p
cpor por 0 1p
cbod bod_n 0 1p
bhalf half 0 v=v(vdd)/2
bratio ratio 0 v=v(reset_n)/max(v(vdd),1m)

.save v(vdd) v(reset_n) v(half) v(ratio)

.control
* steps of 80 ns at most, so that truncation control sees the Schmitt trigger
* start to regenerate before one step carries it through
tran 0.5u 1.18m 0 80n

* a failed measure keeps the value it had, so each starts from -1
let rise_v = -1
let fall_v = -1
let t_rise = -1
let t_fall = -1
meas tran rise_v find v(vdd) when v(reset_n)=v(half) rise=1 td=10u
meas tran fall_v find v(vdd) when v(reset_n)=v(half) fall=1 td=0.58m

* RESET_N's edges into 1 pF, 10 to 90 % of VDD, at the release and the assertion
meas tran t_rise trig v(ratio) val=0.1 rise=1 td=10u targ v(ratio) val=0.9 rise=1 td=10u
meas tran t_fall trig v(ratio) val=0.9 fall=1 td=0.58m targ v(ratio) val=0.1 fall=1 td=0.58m
let failed = (rise_v lt 0) or (fall_v lt 0) or (t_rise lt 0) or (t_fall lt 0)
if failed
  echo "hyst: a measure failed"
  quit 1
end
let width_mv = (rise_v - fall_v) * 1000
let rise_ns = t_rise * 1e9
let fall_ns = t_fall * 1e9
print width_mv rise_ns fall_ns
.endc
.end
