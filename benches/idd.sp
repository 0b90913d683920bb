* okepor supply current asserted at 0.7 V and released at vdd
.include ../circuits/okepor.spice

* 13.2 mV/us, the rate of the 100 us ramp, up to a hold at 0.7 V, under every
* rising and falling trip, and on to vdd
vsrc src 0 pwl(0 0 53.03u 0.7 200u 0.7 {200u+(vdd-0.7)/1.32e4} {vdd})
rsupply src vdd 10
* The pin sees the core domain's decoupling, which any chip supply has. A bare
* 10 ohm line into the 46 fF of the schematic's vdd made a 0.5 ps pole.
cdecouple vdd 0 100p
xdut vdd 0 reset_n por bod_n okepor
cload reset_n 0 1p
cpor por 0 1p
cbod bod_n 0 1p

bratio ratio 0 v=v(reset_n)/max(v(vdd),1m)

.save v(vdd) v(reset_n) v(ratio) i(vsrc)

.control
* steps of 50 ns at most on the 100 us ramp, where the regeneration is faster
tran 0.2u 450u 0 50n

* means over 100 us, the second long after the release; a failed measure keeps
* the value it had, so each starts from -1, or from +1 for the source's
* currents, which are negative
let idd_held_mean = 1
let held_ratio = -1
let held_vdd = -1
let idd_mean = 1
let released_ratio = -1
meas tran idd_held_mean avg i(vsrc) from=100u to=200u
meas tran held_ratio max v(ratio) from=100u to=200u
meas tran held_vdd avg v(vdd) from=100u to=200u
meas tran idd_mean avg i(vsrc) from=350u to=450u
meas tran released_ratio min v(ratio) from=350u to=450u
let failed = (idd_held_mean gt 0) or (held_ratio lt 0) or (held_vdd lt 0)
let failed = failed or (idd_mean gt 0) or (released_ratio lt 0)
if failed
  echo "idd: a measure failed"
  quit 1
end

* RESET_N asserted through the first window and released through the second
if (held_ratio gt 0.2) or (released_ratio lt 0.8)
  echo "idd: RESET_N not asserted at 0.7 V or not released at vdd"
  quit 1
end

let idd_ua = -idd_mean * 1e6
let idd_held_ua = -idd_held_mean * 1e6
print idd_ua idd_held_ua
.endc
.end
