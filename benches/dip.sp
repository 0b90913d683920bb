* okepor brown-out response: falling trip, delay and the shortest dip to 0.65 V that asserts RESET_N
.include ../circuits/okepor.spice

* vdd, down to depth at rate (V/s), flat for width, back up at rate. The
* first run is the 1.32 V/ms ramp down to 0.6 V of the falling trip.
.param depth=0.6 rate=1320 width=1
vsrc src 0 pwl(0 {vdd} 5u {vdd} {5u+(vdd-depth)/rate} {depth}
+ {5u+(vdd-depth)/rate+width} {depth} {5u+2*(vdd-depth)/rate+width} {vdd})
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
* values carried from run to run live in the constant plot, made before any run
let dip_depth = 0.65
let dip_rate = 0.55e6
let widest = 10u
let top = -1
let trip = -1
let edge = -1
let t_stop = -1
let t_end = -1
let flat_lowest = -1
let low = 0
let high = widest
let kept_ratio = -1
let pulse = -1
let count = 0

* falling trip; the run starts from the operating point at vdd, above every
* rising trip, where released is the only state
* steps of 80 ns at most, so that truncation control sees the Schmitt trigger
* start to regenerate before one step carries it through
tran 0.5u 0.56m 0 80n

* a failed measure keeps the value it had, so each starts from -1
let supply = -1
let released_before = -1
let fall_v = -1
meas tran supply find v(vdd) at=4u
meas tran released_before min v(ratio) from=0 to=5u
meas tran fall_v find v(vdd) when v(reset_n)=v(half) fall=1
if (supply lt 0) or (released_before lt 0) or (fall_v lt 0)
  echo "dip: a measure failed on the ramp down"
  quit 1
end
if released_before lt 0.8
  echo "dip: RESET_N not released at vdd"
  quit 1
end
print fall_v
let top = supply
let trip = fall_v
destroy all

* dips of 0.55 V/us edges (1.2 to 0.65 V in 1 us) to a depth under every
* falling trip; a dip counts as asserting when RESET_N falls under 0.2 VDD
let edge = (top - dip_depth) / dip_rate
alterparam depth = 0.65
alterparam rate = 0.55e6

* the widest dip of the search must assert, and gives the delay
alterparam width = $&widest
reset
let t_stop = 5u + 2 * edge + widest + 20u
* steps of 10 ns at most on the fast edges of the dips
tran 10n $&t_stop 0 10n
let released_before = -1
let lowest = -1
let t_cross = -1
let t_asserted = -1
let released_after = -1
let t_end = t_stop - 0.1u
meas tran released_before min v(ratio) from=0 to=5u
meas tran lowest min v(ratio) from=5u to=$&t_stop
meas tran t_cross when v(vdd)=$&trip fall=1
meas tran t_asserted when v(ratio)=0.2 fall=1 td=5u
meas tran released_after find v(ratio) at=$&t_end
let failed = (released_before lt 0) or (lowest lt -0.5) or (t_cross lt 0)
let failed = failed or (t_asserted lt 0) or (released_after lt 0)
if failed
  echo "dip: a measure failed on the widest dip"
  quit 1
end
if (released_before lt 0.8) or (lowest gt 0.2) or (released_after lt 0.8)
  echo "dip: the widest dip did not assert and release RESET_N"
  quit 1
end
let dip_delay_us = (t_asserted - t_cross) * 1e6
print dip_delay_us
destroy all

* a dip with no flat part, which may already assert
alterparam width = 0
reset
let t_stop = 5u + 2 * edge + 20u
tran 10n $&t_stop 0 10n
let released_before = -1
let lowest = -1
meas tran released_before min v(ratio) from=0 to=5u
meas tran lowest min v(ratio) from=5u to=$&t_stop
if (released_before lt 0.8) or (lowest lt -0.5)
  echo "dip: a measure failed on the dip with no flat part"
  quit 1
end
let flat_lowest = lowest
if lowest lt 0.2
  let t_low = -1
  let t_back = -1
  meas tran t_low when v(ratio)=0.2 fall=1 td=5u
  meas tran t_back when v(ratio)=0.2 rise=1 td=$&t_low
  if (t_low lt 0) or (t_back lt 0)
    echo "dip: no whole reset pulse in the dip with no flat part"
    quit 1
  end
  let pulse = t_back - t_low
end
destroy all

* bisection over the flat width, eight steps of the 10 us span, to 39 ns
let kept_ratio = flat_lowest
if flat_lowest lt 0.2
  let high = 0
else
  while count < 8
    let middle = (low + high) / 2
    alterparam width = $&middle
    reset
    let t_stop = 5u + 2 * edge + middle + 20u
    tran 10n $&t_stop 0 10n
    let released_before = -1
    let lowest = -1
    meas tran released_before min v(ratio) from=0 to=5u
    meas tran lowest min v(ratio) from=5u to=$&t_stop
    if (released_before lt 0.8) or (lowest lt -0.5)
      echo "dip: a measure failed in the search"
      quit 1
    end
    echo "dip width $&middle lowest RESET_N over VDD $&lowest"
    if lowest lt 0.2
      let t_low = -1
      let t_back = -1
      meas tran t_low when v(ratio)=0.2 fall=1 td=5u
      meas tran t_back when v(ratio)=0.2 rise=1 td=$&t_low
      if (t_low lt 0) or (t_back lt 0)
        echo "dip: no whole reset pulse in the search"
        quit 1
      end
      let high = middle
      let pulse = t_back - t_low
    else
      let low = middle
      let kept_ratio = lowest
    end
    destroy all
    let count = count + 1
  end
end

* shortest flat width that asserts, the time that dip spends under the falling
* trip, and how long it holds RESET_N under 0.2 VDD
let dip_width_us = high * 1e6
let dip_under_us = (high + 2 * (trip - dip_depth) / dip_rate) * 1e6
let dip_pulse_us = pulse * 1e6
print dip_width_us dip_under_us dip_pulse_us
* lowest RESET_N over VDD in the widest dip that did not assert
if high gt 0
  print kept_ratio
end
.endc
.end
