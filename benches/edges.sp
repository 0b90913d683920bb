* okepor RESET_N edges on the slope of a 10 ms ramp, 0 to 1.32 V and back
.include ../circuits/okepor.spice

* The first pass finds the trips at 1.32 V/ms, as the trip bench does: 0.7 V
* in 10 us, then up until 10 us after RESET_N rises, and down until it falls.
* The second pass crosses each trip at 0.132 V/ms, the slope of the 10 ms ramp
* from 0 to 1.32 V, from 40 mV on the near side of the first pass's trip to
* 10 mV past it, and moves at 13.2 V/ms elsewhere. The first pass's trips lag
* the slow ones by under 10 mV, so each slow stretch begins some 30 mV short
* of its trip, and a run fails whose first edge comes less than 20 mV into it.
.param pass=1 rise_at=0.9 fall_at=0.85
.param rate=1320 fast=13200 slow=132 rest=10u hold=20u top=1.32 start=0.6 bottom=0.55
.param rise_from={rise_at - 0.04} rise_to={rise_at + 0.01}
.param fall_from={fall_at + 0.04} fall_to={fall_at - 0.01}
.param t_rise_from={10u + (rise_from - start)/fast}
.param t_rise_to={t_rise_from + (rise_to - rise_from)/slow}
.param t_top={t_rise_to + (top - rise_to)/fast}
.param t_fall_from={t_top + hold + (top - fall_from)/fast}
.param t_fall_to={t_fall_from + (fall_from - fall_to)/slow}
.param t_bottom={t_fall_to + (fall_to - bottom)/fast}

* first pass, turned by the timer below
vfirst first 0 pwl(0 0 10u 0.7 1m {0.7 + rate*990u})
bturn turned first v=-2*rate*max(v(since) - rest, 0)

* second pass
vsecond second 0 pwl(0 0 10u {start} {t_rise_from} {rise_from} {t_rise_to} {rise_to} {t_top} {top}
+ {t_top + hold} {top} {t_fall_from} {fall_from} {t_fall_to} {fall_to} {t_bottom} {bottom})

bsupply src 0 v={pass} > 1.5 ? v(second) : v(turned)
rsupply src vdd 10
* The pin sees the core domain's decoupling, which any chip supply has. A bare
* 10 ohm line into the 46 fF of the schematic's vdd made a 0.5 ps pole.
cdecouple vdd 0 100p
xdut vdd 0 reset_n por bod_n okepor
cload reset_n 0 1p
cpor por 0 1p
cbod bod_n 0 1p

bhalf half 0 v=v(vdd)/2

* seconds since RESET_N rose, counting on once the turn has begun
btimer 0 since i=(time > 10u) && ((v(reset_n) > v(half)) || (v(since) > rest)) ? 1 : 0
csince since 0 1
* a DC path, so that the operating point needs no transient fallback
rsince since 0 1e12

* high once the pass is over: RESET_N fallen on the way down in the first,
* the ramp at its end in the second
bdone done 0 v={pass} > 1.5 ? (time > {t_bottom}) : ((v(since) > rest) && (v(reset_n) < 0.1*v(vdd)))

.save v(vdd) v(reset_n) v(half) v(done)

.control
stop when v(done) > 0.5
* steps of 80 ns at most, so that truncation control sees the Schmitt trigger
* start to regenerate before one step carries it through
tran 0.5u 1m 0 80n

* first pass; a failed measure keeps the value it had, so each starts from -1
let t_first = -1
let first_rise_v = -1
let first_fall_v = -1
meas tran t_first when v(reset_n)=v(half) rise=1 td=10u
if t_first lt 0
  echo "edges: RESET_N never rose on the first pass"
  quit 1
end
meas tran first_rise_v find v(vdd) at=t_first
meas tran first_fall_v find v(vdd) when v(reset_n)=v(half) fall=1 td=$&t_first
if (first_rise_v lt 0) or (first_fall_v lt 0)
  echo "edges: a measure of the first pass failed"
  quit 1
end
print first_rise_v first_fall_v
set rise_at = "$&first_rise_v"
set fall_at = "$&first_fall_v"

* second pass
alterparam pass=2
alterparam rise_at=$rise_at
alterparam fall_at=$fall_at
reset
* the breakpoint goes with the reset
stop when v(done) > 0.5
tran 0.5u 3m 0 80n

let slow_rise_from = $rise_at - 0.04
let slow_rise_to = $rise_at + 0.01
let slow_fall_from = $fall_at + 0.04
let slow_fall_to = $fall_at - 0.01
let t_up = -1
let t_down = -1
let t_peak = -1
meas tran t_up when v(vdd)=0.6 rise=1
meas tran t_peak when v(vdd)=1.3 rise=1
meas tran t_down when v(vdd)=0.6 fall=1
if (t_up lt 0) or (t_peak lt 0) or (t_down lt 0)
  echo "edges: the second pass did not reach the top and come back under 0.6 V"
  quit 1
end

* edges of RESET_N across VDD/2 from 0.6 V up to the top, and from the top
* down to 0.6 V
let above = v(reset_n) gt v(half)
let last = length(above) - 1
let before = length(above) - 2
let now = above[1,$&last]
let earlier = above[0,$&before]
let moment = time[1,$&last]
let supply = v(vdd)
let level = supply[1,$&last]
let edge = (now and not(earlier)) or (earlier and not(now))
let up = (moment ge t_up) and (moment le t_peak)
let down = (moment gt t_peak) and (moment le t_down)
* the counts come from a mean times a length, so they are rounded
let rise_edges = floor(mean(edge and up) * length(edge) + 0.5)
let fall_edges = floor(mean(edge and down) * length(edge) + 0.5)
print rise_edges fall_edges
if (rise_edges lt 1) or (fall_edges lt 1)
  echo "edges: RESET_N has no edge on one side"
  quit 1
end

* the first edge each way must come on the slow stretch, at least 20 mV into it
let release_v = vecmax(level * edge * up * (moment le vecmin(moment + 1e3 * not(edge and up))))
let assert_v = vecmax(level * edge * down * (moment le vecmin(moment + 1e3 * not(edge and down))))
if (release_v lt slow_rise_from + 0.02) or (release_v gt slow_rise_to)
  echo "edges: the release is not on the slow stretch"
  print release_v slow_rise_from slow_rise_to
  quit 1
end
if (assert_v gt slow_fall_from - 0.02) or (assert_v lt slow_fall_to)
  echo "edges: the assertion is not on the slow stretch"
  print assert_v slow_fall_from slow_fall_to
  quit 1
end

* released at the top and asserted at the end
let peak_reset = -1
let end_reset = -1
meas tran peak_reset find v(reset_n) at=t_peak
meas tran end_reset find v(reset_n) at=t_down
if (peak_reset lt 0.8 * 1.3) or (end_reset gt 0.12)
  echo "edges: RESET_N is not high at the top or not low at the end"
  print peak_reset end_reset
  quit 1
end
print release_v assert_v
rusage time
.endc
.end
