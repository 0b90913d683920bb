okepor power-on reset
=====================

okepor holds RESET_N low while the 1.2 V core supply of an IHP SG13G2 chip
rises, and releases it when VDD crosses a rising trip near 0.90 V. The trip
moves by about 5 mV from -40 to 105 C at each locked process corner, with no
reference, no bias input and no trim. RESET_N is asserted again when VDD
falls about 40 to 52 mV under the rising trip on a 1.32 V/ms ramp, and
less far under it on a slower supply. A second output, bod_n, is
asserted while VDD lies under a brown-out threshold between the rising trip
and the rated range, and por is RESET_N inverted. The whole macro draws
2.7 uA at 1.2 V.

Two dividers set the trip. The NMOS divider's tap vn is VDD less the drop of
M1's drain current in the rppd load R3, so it falls as VDD rises, and the
PMOS divider's tap vp is M2's drain current in the rppd load R6, so it rises.
The rhigh gate dividers bias M1 and M2 at fixed fractions of VDD, and each
key transistor sits near the bias at which its drain current, times its
load, has no temperature coefficient when VDD is at the trip. The taps cross
there, so the crossing stays put over temperature. The principle is that of
"Design of Temperature-Compensated Power-Up Detector" (section V), with the
load resistors' temperature coefficient added to its equations. A
self-biased PMOS-input comparator compares the taps, a Schmitt trigger
squares its slow edge into rst, and an inverter drives RESET_N. While rst is
low (reset released) a PMOS switch shorts a segment of the NMOS gate divider,
which lowers the crossing by the hysteresis.

bod_n tells the system that VDD has left its rated range while its logic
still runs. A third divider, okepor_bdiv, is built as the NMOS one, and a
second comparator compares its tap vb with vp. Its gate ratio puts the
crossing, the brown-out threshold, above the rising trip and under the
rated minimum of 1.08 V. A second Schmitt trigger squares the comparator's
edge into bod, and while bod is low a switch MB shorts the segment RB of
the brown-out gate divider, which gives the threshold a hysteresis of its
own. A NOR of bod and rst drives bod_n, so bod_n is held low while RESET_N
is asserted. On a rising supply bod_n therefore rises after RESET_N, and on
a falling one it falls before it. por is driven by a second inverter from
RESET_N, for logic that takes an active-high reset.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Layer
     - Shape (um)
     - Description
   * - vdd
     - supply
     - Metal2
     - 251.12, 0 to 251.42, 0.3
     - core supply, 1.08 to 1.32 V in operation
   * - vss
     - ground
     - Metal2
     - 250.52, 0 to 250.82, 0.3
     - ground and substrate
   * - reset_n
     - output
     - Metal2
     - 251.72, 0 to 252.02, 0.3
     - reset, active low, CMOS from an inverter of 1/0.13 um PMOS and
       0.5/0.13 um NMOS
   * - por
     - output
     - Metal2
     - 252.32, 0 to 252.62, 0.3
     - reset, active high, RESET_N inverted by an inverter of the same
       size
   * - bod_n
     - output
     - Metal2
     - 66.8, 0 to 67.1, 0.3
     - brown-out, active low, CMOS from a NOR of bod and rst with two
       2/0.13 um PMOS in series and two 0.5/0.13 um NMOS

Each pin is one rectangle at the bottom edge of the core, given by its lower
left and upper right corners from the core's lower left corner, as
lef/okepor.lef states them (run views, judged against the GDS by run CI
layout). bod_n leaves the core under the brown-out path, 183.42 um left of
vss, and the other four pins lie side by side.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Max
     - Unit
   * - VDD in operation
     - 1.08
     - 1.32
     - V
   * - VDD ramp from 0 to 1.32 V
     - 10 us
     - 10 ms
     -
   * - Junction temperature
     - -40
     - 105
     - C
   * - Load on each of reset_n, por and bod_n
     -
     - 1
     - pF

Operation
---------

.. list-table::
   :header-rows: 1

   * - VDD
     - RESET_N
   * - under 0.225 V
     - not defined. It can follow VDD at 105 C, and is under 0.2 VDD from
       0 V at -40 C
   * - from 0.225 V up to the rising trip
     - asserted, under 0.2 VDD (under 5.4e-5 VDD from 0.6 V to 30 mV under
       the trip)
   * - rising through the trip
     - one rising edge, one release delay after VDD passes the trip
   * - 1.08 to 1.32 V
     - released, high
   * - falling through the falling trip
     - one falling edge, RESET_N under 0.2 VDD one dip delay later

RESET_N has exactly one edge each way also where VDD crosses a trip at
0.132 V/ms, the slope of the 10 ms ramp, at every corner and crossing from
-40 to 105 C (edges bench, runs CI and CI crossings). On a fast ramp the
dividers and the comparator lag, so RESET_N is released
above the trip by the ramp rate times their delay (Trip model). On a 10 us
ramp the release comes near the top of the ramp, and at slow, and at -40
and 0 C at typical, after the ramp has reached 1.32 V.

.. list-table::
   :header-rows: 1

   * - VDD
     - bod_n
     - por
   * - under 0.6 V
     - not characterised
     - not characterised
   * - from 0.6 V up to the rising trip
     - asserted, held low by the NOR while rst is high
     - high
   * - from the rising trip up to the brown-out rising threshold
     - asserted
     - low
   * - rising through the brown-out rising threshold
     - one rising edge
     - low
   * - 1.08 to 1.32 V
     - released, high
     - low
   * - falling through the brown-out falling threshold
     - one falling edge, bod_n under 0.2 VDD one response time later
     - low
   * - falling through the falling trip
     - asserted
     - one rising edge, with RESET_N's falling edge

por is the inverse of RESET_N at every supply from 0.6 V, delayed by the
inverter at each edge. The brown-out thresholds and the response are given
under Brown-out output.

Runs
----

Every figure below names one of these runs. Simulated figures come from the
netlist extracted from the drawn core (capacitance only), with VDD fed
through 10 ohm and 100 pF of decoupling at the pin and 1 pF on each of
reset_n, por and bod_n. The locked corners are typical (tt, typical
resistors, 27 C), slow (ss, high resistance, 1.08 V, -40 C) and fast (ff,
low resistance, 1.32 V, 105 C). The crossings are slow_rlow (ss, low
resistance) and fast_rhigh (ff, high resistance), both at 1.08 V.

.. list-table::
   :header-rows: 1

   * - Run
     - Command
     - Date
   * - CI
     - ``signoff run signoff/okepor.toml``, within ``bash .ci/run`` on a
       clean clone with an empty HOME
     - 2026-12-25
   * - CI crossings
     - ``signoff run signoff/okepor_crossings.toml``, same CI run
     - 2026-12-25
   * - CI layout
     - ``signoff run signoff/okepor_layout.toml``, same CI run
     - 2026-12-25
   * - characterise
     - the ``signoff sim`` commands of ``make characterise`` (design notes,
       Datasheet characterisation), nominal
     - 2026-12-25
   * - views
     - ``make lef``, ``make antenna``, ``make density`` and ``make sv``
     - 2026-12-25

Electrical characteristics
--------------------------

Trips are taken where RESET_N crosses VDD/2 on a supply that rises at
1.32 V/ms, the slope of the 1 ms ramp from 0 to 1.32 V, and brown-out
thresholds where bod_n does. The trip, drift and hyst benches bring the
supply to 0.7 V in 10 us and ramp it from there, under every trip, which
gives the trips of the whole ramp from 0 V (design notes, Supply ramp of the
trip bench). 3-sigma figures are the mean and 3 sigma of 30 mismatch
samples at -40, 27 and 105 C.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
     - Run
   * - Rising trip
     - locked corners, -40 to 105 C, nominal (drift bench)
     - 0.8325
     - 0.9023
     - 0.9696
     - V
     - CI
   * - Rising trip, 3 sigma mismatch
     - locked corners (trip bench)
     - 0.8274
     -
     - 0.9748
     - V
     - CI
   * - Rising trip, 3 sigma mismatch
     - crossings (trip bench)
     - 0.7464
     -
     - 1.0609
     - V
     - CI crossings
   * - Trip sigma from mismatch
     - locked corners, -40, 27 and 105 C, 30 samples
     - 1.631
     - 1.800
     - 2.047
     - mV
     - CI
   * - Falling trip
     - typical 27 C, slow -40 C, fast 105 C, 1.32 V/ms down (hyst bench)
     - 0.7946
     - 0.8547
     - 0.9147
     - V
     - CI
   * - Falling trip
     - crossings, -40 and 105 C (hyst bench)
     - 0.7108
     -
     - 1.0061
     - V
     - CI crossings
   * - Hysteresis
     - rising minus falling trip, 1.32 V/ms, locked corners (hyst bench)
     - 40.29
     - 47.58
     - 51.86
     - mV
     - CI
   * - Hysteresis
     - crossings, -40 and 105 C (hyst bench)
     - 41.80
     -
     - 48.63
     - mV
     - CI crossings
   * - Hysteresis, slow supply
     - release minus assertion where VDD crosses each trip at 0.132 V/ms,
       locked corners, -40, 0, 27, 70 and 105 C (edges bench)
     - 28.9
     - 34.4
     - 36.9
     - mV
     - CI
   * - Hysteresis, slow supply
     - crossings, -40, 0, 27, 70 and 105 C (edges bench)
     - 26.2
     -
     - 39.1
     - mV
     - CI crossings
   * - Drift
     - highest minus lowest rising trip, -40 to 105 C, locked corners
     - 4.04
     - 4.04
     - 5.07
     - mV
     - CI
   * - Drift
     - crossings
     - 33.03
     -
     - 36.98
     - mV
     - CI crossings
   * - Release delay
     - after VDD crosses the rising trip of the 1.32 V/ms ramp, 100 us
       ramp, locked corners
     - 2.86
     - 3.73
     - 5.16
     - us
     - CI
   * - Release delay
     - crossings, -40 and 105 C
     - 2.75
     -
     - 5.05
     - us
     - CI crossings
   * - Edges of RESET_N each way
     - trips crossed at 0.132 V/ms, locked corners, -40, 0, 27, 70 and
       105 C (edges bench)
     - 1
     - 1
     - 1
     -
     - CI
   * - Edges of RESET_N each way
     - as above, crossings
     - 1
     -
     - 1
     -
     - CI crossings
   * - Lowest VDD with RESET_N under 0.2 VDD
     - every corner and crossing, -40 and 105 C, ramps of 10 ms, 1 ms and
       100 us from 0 V (table below)
     - 0
     - 0.1910
     - 0.2247
     - V
     - characterise
   * - Lowest VDD with RESET_N under 0.1 V
     - as above
     - 0
     - 0.1295
     - 0.1554
     - V
     - characterise
   * - Brown-out rising threshold
     - locked corners, -40 to 105 C, nominal (drift bench)
     - 0.9102
     - 0.9885
     - 1.0606
     - V
     - CI
   * - Brown-out rising threshold, 3 sigma mismatch
     - locked corners (trip bench)
     - 0.9059
     -
     - 1.0646
     - V
     - CI
   * - Brown-out rising threshold, 3 sigma mismatch
     - crossings (trip bench)
     - 0.8168
     -
     - 1.1639
     - V
     - CI crossings
   * - Brown-out falling threshold, 3 sigma mismatch
     - locked corners, 1.32 V/ms down (trip bench)
     - 0.8702
     -
     - 1.0223
     - V
     - CI
   * - Brown-out falling threshold, 3 sigma mismatch
     - crossings (trip bench)
     - 0.7776
     -
     - 1.1235
     - V
     - CI crossings
   * - Brown-out margin
     - falling threshold minus the rising trip of the same sample, 3 sigma
       mismatch, locked corners (trip bench)
     - 36.68
     -
     -
     - mV
     - CI
   * - Brown-out margin
     - crossings (trip bench)
     - 23.53
     -
     -
     - mV
     - CI crossings
   * - Brown-out drift
     - highest minus lowest brown-out rising threshold, -40 to 105 C, locked
       corners
     - 7.20
     - 7.20
     - 8.07
     - mV
     - CI
   * - Brown-out drift
     - crossings
     - 35.33
     -
     - 47.40
     - mV
     - CI crossings
   * - Brown-out hysteresis
     - rising minus falling threshold on the slope of the 10 ms ramp, locked
       corners (bod_hyst bench)
     - 24.48
     - 25.08
     - 25.08
     - mV
     - CI
   * - Brown-out response
     - VDD falling through the brown-out falling threshold to bod_n under
       0.2 VDD, 100 us ramp, locked corners
     - 3.42
     - 4.36
     - 5.19
     - us
     - CI
   * - Supply current, released
     - whole macro, 1.2 V, 27 C, typical
     -
     - 2.708
     -
     - uA
     - CI
   * - Supply current, released
     - 1.08 to 1.32 V, -40 to 105 C, locked corners
     - 1.709
     -
     - 4.164
     - uA
     - characterise
   * - Supply current, asserted
     - VDD 0.7 V, -40 to 105 C, locked corners
     - 0.418
     - 0.736
     - 1.300
     - uA
     - characterise
   * - RESET_N rise time
     - 10 to 90 % into 1 pF, at the release, locked corners
     - 33.5
     - 40.3
     - 52.9
     - ns
     - CI
   * - RESET_N rise time
     - crossings, -40 and 105 C
     - 29.7
     -
     - 65.5
     - ns
     - CI crossings
   * - RESET_N fall time
     - 90 to 10 % into 1 pF, at the assertion, locked corners
     - 50.0
     - 57.3
     - 63.5
     - ns
     - CI
   * - RESET_N fall time
     - crossings, -40 and 105 C
     - 41.6
     -
     - 83.4
     - ns
     - CI crossings
   * - RESET_N sink current
     - asserted, VDD 0.6 V, RESET_N at 0.12 V (0.2 VDD)
     - 1.23
     - 5.00
     - 11.7
     - uA
     - characterise
   * - RESET_N source current
     - released, VDD 1.08 V, RESET_N at 0.864 V (0.8 VDD)
     - 67.5
     - 77.9
     - 95.9
     - uA
     - characterise
   * - RESET_N dip delay
     - VDD falling through the falling trip to RESET_N under 0.2 VDD, dip to
       0.65 V with 0.55 V/us edges, locked corners
     - 3.51
     - 3.61
     - 3.81
     - us
     - characterise
   * - Shortest dip that asserts RESET_N
     - flat bottom at 0.65 V, 0.55 V/us edges, locked corners
     - 1.33
     - 1.91
     - 2.27
     - us
     - characterise
   * - Comparator start-up
     - ramp to VDD 0.75 V, 10 mV input, output swing over VDD, locked corners
     - 0.880
     - 0.950
     - 0.976
     -
     - CI
   * - Comparator start-up
     - crossings, -40 and 105 C
     - 0.867
     -
     - 0.975
     -
     - CI crossings

The typical column is the typical corner at 27 C, or at 105 C where the
figure is worst hot (the lowest valid VDD). On the 1.32 V/ms ramp each trip
carries the lag of the dividers and the comparator, which lifts the rising
trip and lowers the falling one, so the hysteresis there is wider than on a
supply that moves slowly (the slow-supply rows). The start-up bench drives the
comparator inside the extracted core, with its taps forced through 100 ohm
and the drawn Schmitt trigger as its load. The lowest valid VDD is the
highest of the ramps at each condition. At -40 C RESET_N is valid from 0 V
at every corner and on every ramp. At 105 C the 100 us ramp gives the
highest figure at fast and fast_rhigh, where rst lags VDD. At slow and
slow_rlow, 105 C, where the faster ramps give 0, the 10 ms ramp is the one
that can show the buffer's leakage charging the 1 pF line (design
notes, Lowest supply with RESET_N valid).

.. list-table:: Lowest VDD with RESET_N under 0.2 VDD / under 0.1 V (V), nominal (valid, held and release benches, run characterise)
   :header-rows: 1

   * - Corner
     - T (C)
     - 10 ms ramp (valid)
     - 1 ms ramp (held)
     - 100 us ramp (release)
   * - typical
     - -40
     - 0 / 0
     - 0 / 0
     - 0 / 0
   * - typical
     - 105
     - 0.1491 / 0.1295
     - 0.1910 / 0
     - 0 / 0
   * - slow
     - -40
     - 0 / 0
     - 0 / 0
     - 0 / 0
   * - slow
     - 105
     - 0.1722 / 0
     - 0 / 0
     - 0 / 0
   * - fast
     - -40
     - 0 / 0
     - 0 / 0
     - 0 / 0
   * - fast
     - 105
     - 0.1441 / 0.1286
     - 0.1665 / 0.1484
     - 0.2201 / 0
   * - slow_rlow
     - -40
     - 0 / 0
     - 0 / 0
     - 0 / 0
   * - slow_rlow
     - 105
     - 0.1712 / 0
     - 0 / 0
     - 0 / 0
   * - fast_rhigh
     - -40
     - 0 / 0
     - 0 / 0
     - 0 / 0
   * - fast_rhigh
     - 105
     - 0.1470 / 0.1352
     - 0.1702 / 0.1554
     - 0.2247 / 0

.. list-table:: Rising trip at each corner, nominal, 1.32 V/ms ramp (drift bench, run CI)
   :header-rows: 1

   * - Corner
     - -40 C
     - 0 C
     - 27 C
     - 70 C
     - 105 C
     - Drift
   * - typical
     - 0.8991
     - 0.9015
     - 0.9023
     - 0.9015
     - 0.8982
     - 4.04 mV
   * - slow
     - 0.9665
     - 0.9689
     - 0.9696
     - 0.9683
     - 0.9645
     - 5.07 mV
   * - fast
     - 0.8325
     - 0.8355
     - 0.8368
     - 0.8372
     - 0.8349
     - 4.73 mV

.. image:: trip_temperature.png
   :alt: rising trip against temperature at the locked corners

.. list-table:: Supply current of the whole macro (uA), nominal (idd bench, run characterise)
   :header-rows: 1

   * - Corner
     - T (C)
     - Asserted, 0.7 V
     - Released, 1.08 V
     - Released, 1.2 V
     - Released, 1.32 V
   * - typical
     - -40
     - 0.593
     - 2.180
     - 2.653
     - 3.052
   * - typical
     - 27
     - 0.736
     - 2.222
     - 2.708
     - 3.139
   * - typical
     - 105
     - 0.945
     - 2.376
     - 2.862
     - 3.316
   * - slow
     - -40
     - 0.418
     - 1.709
     - 2.231
     - 2.611
   * - slow
     - 27
     - 0.539
     - 1.749
     - 2.240
     - 2.654
   * - slow
     - 105
     - 0.713
     - 1.880
     - 2.341
     - 2.764
   * - fast
     - -40
     - 0.860
     - 2.753
     - 3.248
     - 3.704
   * - fast
     - 27
     - 1.029
     - 2.841
     - 3.370
     - 3.863
   * - fast
     - 105
     - 1.300
     - 3.078
     - 3.630
     - 4.164

The asserted current is taken in a hold at 0.7 V, under every rising and
falling trip, and the released current at least 100 us after the release,
each averaged over 100 us of a transient.

Trip model
----------

model/trip_model.py predicts the rising trip from block runs of the
extracted core at each corner. It finds the static crossing of the two tap
curves plus the comparator offset, adds the time by which the loaded taps
lag their static curves, and then the comparator-to-RESET_N delay, which
depends on the supply at which the taps cross. The release is where the
ramp, the lag and that delay agree. Lag and delay come from the 10 us,
100 us and 1 ms ramps at -40, 27 and 105 C, and above 1 ms the model
extrapolates. Its trip sigma comes from the spread of the tap difference and
of the offset over the trip bench's 30 mismatch seeds at -40, 27 and 105 C,
divided by the slope of the tap difference. The noise figure is an estimate
from ``.noise``, because ngspice's devices make no noise in a transient.

The model is fitted at -40, 27 and 105 C on the 10 us, 100 us and 1 ms
ramps. The points at 0 and 70 C, and every point of the 30 us ramp, are not
fitted and test the model between its points. Where either side releases
after the ramp has reached 1.32 V, both trips read 1.32 V, so the release
times are compared instead, converted to millivolts at the ramp's rate.
This applies to the 10 us ramp at slow, and at -40 and 0 C at typical.

.. list-table:: Model against the extracted detector, worst error (model bench, run CI)
   :header-rows: 1

   * - Ramp
     - Points
     - Typical
     - Slow
     - Fast
     - Limit
   * - 1 ms
     - fitted, -40, 27, 105 C
     - 0.28 mV
     - 0.32 mV
     - 0.26 mV
     - 8 mV
   * - 1 ms
     - not fitted, 0 and 70 C
     - 0.47 mV
     - 0.56 mV
     - 0.52 mV
     - 8 mV
   * - 100 us
     - fitted
     - 0.61 mV
     - 0.59 mV
     - 0.47 mV
     - 8 mV
   * - 100 us
     - not fitted, 0 and 70 C
     - 0.26 mV
     - 0.87 mV
     - 0.58 mV
     -
   * - 30 us
     - not fitted, five temperatures
     - 4.85 mV
     - 4.16 mV
     - 3.81 mV
     - 8 mV
   * - 10 us
     - fitted
     - 0.79 mV
     - 0.88 mV
     - 0.51 mV
     - 8 mV
   * - 10 us
     - not fitted, 0 and 70 C
     - 0.92 mV
     - 1.46 mV
     - 1.42 mV
     -
   * - Drift predicted on the 1 ms ramp
     -
     - 4.09 mV
     - 5.11 mV
     - 4.53 mV
     -
   * - Trip noise at 27 C, rms, estimate from .noise
     -
     - 91 uV
     - 84 uV
     - 83 uV
     -

The 30 us ramp is the largest error, with the model early by about 120 ns
of release at typical, 27 C, because lag and delay there are interpolated
between the 10 us and 100 us fits. Noise is integrated from 10 Hz to the
corner of the comparator's delay on the 1 ms ramp, about 50 kHz, and adds
under 0.1 mV rms to the trip.

Each mismatch draw of the model uses one instance of the extracted core
with the seed of the trip bench's sample of the same number, and draws the
same devices, so the two can be compared seed by seed as well as by their
sigma. A sigma taken from 30 samples lies between 0.744 and 1.256 times the
true sigma at 95 % confidence (chi-square, 29 degrees of freedom), about
±26 %, so two sigmas of 30 samples are told apart only by a larger ratio.

.. list-table:: Trip sigma, model beside the 30 extracted samples of the trip bench (run CI)
   :header-rows: 1

   * - Corner
     - T (C)
     - Model (mV)
     - Transistors (mV)
     - Seed by seed, model minus transistors, mean / worst (mV)
   * - typical
     - -40
     - 1.679
     - 1.655
     - +0.08 / +0.23
   * - typical
     - 27
     - 1.851
     - 1.800
     - +0.18 / +0.34
   * - typical
     - 105
     - 2.008
     - 1.994
     - +0.12 / +0.22
   * - slow
     - -40
     - 1.704
     - 1.688
     - -0.07 / -0.29
   * - slow
     - 27
     - 1.861
     - 1.828
     - +0.17 / +0.33
   * - slow
     - 105
     - 2.010
     - 1.986
     - +0.13 / +0.24
   * - fast
     - -40
     - 1.666
     - 1.631
     - +0.20 / +0.33
   * - fast
     - 27
     - 1.818
     - 1.779
     - +0.17 / +0.29
   * - fast
     - 105
     - 2.058
     - 2.047
     - +0.13 / +0.20

``python3 doc/sigma_table.py`` prints this table from the spec folder of a
signoff run. The seed-by-seed differences are those of the model's
predicted trip for each draw against the trip bench's sample, both on the
1 ms ramp.

.. image:: trip_ramp.png
   :alt: rising trip against ramp time from 10 us to 10 ms

Brown-out output
----------------

bod_n is high wherever VDD lies in the rated range and goes low on a sag
before RESET_N does. Its rising threshold, with 3 sigma of mismatch, is
rated at 1.07 V at most, 10 mV under the rated range. Its falling
threshold, less 3 sigma, is rated at least 30 mV over the rising trip of the
same sample, so that bod_n falls while the logic still runs. Both are met
at the locked corners.

The trip bench gives the thresholds. Its ramp turns 10 us after bod_n rises
and falls at the same rate until bod_n falls, so each of its 30 mismatch
samples gives the rising trip and both brown-out thresholds on the
1.32 V/ms slope. The margin is that sample's falling threshold less its
rising trip.

.. list-table:: Brown-out thresholds on the 1.32 V/ms ramp, 30 mismatch samples (trip bench, runs CI and CI crossings)
   :header-rows: 1

   * - Corner
     - T (C)
     - Rising, mean (V)
     - Rising, mean + 3 sigma (V)
     - Falling, mean (V)
     - Margin, mean (mV)
     - Margin, mean - 3 sigma (mV)
   * - typical
     - -40
     - 0.9814
     - 0.9856
     - 0.9418
     - 42.95
     - 37.70
   * - typical
     - 27
     - 0.9884
     - 0.9929
     - 0.9489
     - 46.92
     - 41.36
   * - typical
     - 105
     - 0.9844
     - 0.9893
     - 0.9445
     - 46.59
     - 40.61
   * - slow
     - -40
     - 1.0529
     - 1.0571
     - 1.0091
     - 42.83
     - 37.54
   * - slow
     - 27
     - 1.0600
     - 1.0646
     - 1.0175
     - 48.24
     - 42.65
   * - slow
     - 105
     - 1.0570
     - 1.0619
     - 1.0144
     - 50.24
     - 44.34
   * - fast
     - -40
     - 0.9101
     - 0.9143
     - 0.8745
     - 42.21
     - 37.00
   * - fast
     - 27
     - 0.9178
     - 0.9223
     - 0.8816
     - 45.00
     - 39.43
   * - fast
     - 105
     - 0.9141
     - 0.9189
     - 0.8774
     - 42.84
     - 36.68
   * - slow_rlow
     - -40
     - 1.1111
     - 1.1158
     - 1.0725
     - 54.98
     - 49.36
   * - slow_rlow
     - 27
     - 1.1365
     - 1.1416
     - 1.0972
     - 60.12
     - 54.12
   * - slow_rlow
     - 105
     - 1.1584
     - 1.1639
     - 1.1180
     - 63.62
     - 57.26
   * - fast_rhigh
     - -40
     - 0.8566
     - 0.8604
     - 0.8163
     - 30.92
     - 26.01
   * - fast_rhigh
     - 27
     - 0.8479
     - 0.8520
     - 0.8084
     - 33.54
     - 28.31
   * - fast_rhigh
     - 105
     - 0.8211
     - 0.8255
     - 0.7819
     - 29.61
     - 23.53

At slow_rlow the rising threshold lies over 1.07 V, inside the rated
range, because it follows the rising trip's corner shift (Deviations and
open items). At fast_rhigh the margin is printed, not rated.

.. list-table:: Brown-out rising threshold at each corner, nominal, 1.32 V/ms ramp (drift bench, runs CI and CI crossings)
   :header-rows: 1

   * - Corner
     - -40 C
     - 0 C
     - 27 C
     - 70 C
     - 105 C
     - Drift
   * - typical
     - 0.9815
     - 0.9864
     - 0.9885
     - 0.9887
     - 0.9847
     - 7.20 mV
   * - slow
     - 1.0530
     - 1.0579
     - 1.0601
     - 1.0606
     - 1.0572
     - 7.67 mV
   * - fast
     - 0.9102
     - 0.9156
     - 0.9179
     - 0.9183
     - 0.9143
     - 8.07 mV
   * - slow_rlow
     - 1.1113
     - 1.1267
     - 1.1367
     - 1.1504
     - 1.1587
     - 47.40 mV
   * - fast_rhigh
     - 0.8566
     - 0.8526
     - 0.8481
     - 0.8362
     - 0.8213
     - 35.33 mV

On the 1.32 V/ms slope the rising and falling thresholds lie about 40 mV
apart, because the lag of the comparator and the Schmitt trigger adds to
each edge. The hysteresis is therefore rated on the slope of the 10 ms ramp,
where the bod_hyst bench ramps the supply at 1.32 V/ms to 0.88 V and then at
0.132 V/ms, turning 100 us after bod_n rises. The bod_ripple bench adds
5 mV of seeded ripple, new every 10 us, to that ramp, turns 150 us after
bod_n rises and ends 150 us after it falls. The bod_response bench takes the
falling threshold on a 1.32 V/ms ramp down from the corner's supply and then
times bod_n on a ramp down at 13.2 mV/us (the 100 us ramp). The function
bench checks the order of the outputs from VDD 0.6 V up to vdd and back.
The brown-out path's supply current is included in the whole macro's
(Electrical characteristics).

.. list-table:: Brown-out figures at each locked corner, nominal (bod_hyst, bod_ripple, bod_response and function benches, run CI)
   :header-rows: 1

   * - Figure
     - Typical, 27 C
     - Slow, -40 C
     - Fast, 105 C
   * - Rising threshold, 10 ms slope
     - 0.9816 V
     - 1.0432 V
     - 0.9085 V
   * - Falling threshold, 10 ms slope
     - 0.9565 V
     - 1.0182 V
     - 0.8840 V
   * - Hysteresis, 10 ms slope
     - 25.08 mV
     - 24.98 mV
     - 24.48 mV
   * - bod_n edges with 5 mV of ripple, rising / falling
     - 1 / 1
     - 1 / 1
     - 1 / 1
   * - Falling threshold, 1.32 V/ms down from vdd
     - 0.9492 V
     - 1.0093 V
     - 0.8777 V
   * - Response, falling threshold to bod_n under 0.2 VDD, 100 us ramp
     - 4.36 us
     - 5.19 us
     - 3.42 us
   * - bod_n high while RESET_N is low, 0.6 V to vdd and back
     - never
     - never
     - never
   * - bod_n edges, 0.6 V to vdd and back, rising / falling
     - 1 / 1
     - 1 / 1
     - 1 / 1
   * - por on the wrong side of VDD/2 against RESET_N, both edges together
     - 42.9 ns
     - 46.3 ns
     - 38.6 ns

The brownout bench (run CI) dips VDD to 15 mV over the rising trip of its
own first run, under every brown-out falling threshold, where bod_n falls
and rises once and RESET_N stays high. Its dip to 1.0 V lies under the
brown-out falling threshold at slow and over it at typical and fast, and
leaves RESET_N high with at most one bod_n edge each way.

RESET_N in supply dips
----------------------

.. image:: brownout.png
   :alt: RESET_N on a supply ramp with a deep dip and two shallow ones, typical

A dip under the falling trip asserts RESET_N, and it is released again once
VDD rises through the rising trip. A dip that stays above the rising trip
leaves RESET_N high. The brownout bench (run CI) checks both at the locked
corners with dips to 0.65 V, to 1.0 V and to 15 mV over the rising trip.
The lowest falling trip, at fast_rhigh, 105 C (Electrical characteristics),
is the level under which a dip is seen at every corner.

.. list-table:: RESET_N in dips to 0.65 V with 0.55 V/us edges (dip bench, run characterise)
   :header-rows: 1

   * - Figure
     - Typical, 27 C
     - Slow, -40 C
     - Fast, 105 C
   * - Falling trip, 1.32 V/ms
     - 0.8547 V
     - 0.9147 V
     - 0.7946 V
   * - Delay from the falling trip to RESET_N under 0.2 VDD
     - 3.61 us
     - 3.81 us
     - 3.51 us
   * - Shortest flat bottom that asserts
     - 1.91 us
     - 1.33 us
     - 2.27 us
   * - That dip's time under the falling trip
     - 2.66 us
     - 2.29 us
     - 2.79 us
   * - RESET_N under 0.2 VDD in that dip
     - 0.12 us
     - 0.56 us
     - 0.31 us

The shortest flat bottom is found to 39 ns. A dip that short still asserts
RESET_N, but only briefly, because the comparator finishes the assertion
after VDD has come back. A dip 39 ns shorter leaves RESET_N at 0.97 VDD or
more.

Layout
------

.. image:: okepor_layout.png
   :alt: layout of the okepor core

The core is one cell drawn from the kit's PCells by layout/okepor_layout.py,
29582 um² (bounding box, run CI layout). The reset path takes the right half
and the brown-out path the left half, drawn as its mirror image. Each
comparator's input pair is in common centroid, the gate dividers lie along
the top over their transistors, and the load resistors R7 and R3 run the
full height side by side in the middle, with R6 at the right edge. The
taps vn, vb and vp run on the lowest tracks of the bottom bus channel with
a vss bus above them, so no net that swings rail to rail runs beside a
tap. The largest wiring capacitance from such a net into a tap or a gate
divider node is 0.12 fF, from bod_n into M3's gate (``make coupling``,
2026-12-25). The core
passes the kit's DRC deck and LVS (run CI layout). The project's own GDS
checks (run CI) find no N+ active point over 20 um from a substrate tie
(LU.b) and no violation of the wide-line spacing rules. They find the
centroids of each input pair's two sides 0.000 um apart, with a dummy at
each end and one rotation. The kit's antenna deck finds no violation on the
core (run views). The kit's density deck, run on the core alone (run
views), finds every minimum missed, because the core has no fill and the
density rules bind the filled chip. Density is therefore checked on the
chip after fill. Views: circuits/okepor.spice (schematic netlist, pins vdd
vss reset_n por bod_n), build/gds/okepor.gds from ``make layout`` (not
committed), and the netlist that signoff extracts from it.

Integration
-----------

okepor is a hard macro of 283.73 x 104.26 um. It uses Metal1 and Metal2
only, and its abstract blocks both metals over the whole core except the
five pins.

Every figure in this datasheet was taken with vdd fed through 10 ohm and
100 pF of decoupling at the pin. The core domain is therefore expected to
give the macro at least 100 pF of decoupling close to its vdd pin. A supply
with less decoupling or more series resistance has not been simulated.

reset_n, por and bod_n were each characterised with a load of 1 pF, which
is also the largest load allowed (Operating conditions). A larger tree must
be driven through a buffer of its own. A lighter load has not been
simulated.

The gate dividers hold nodes of several megohms over the substrate along
the top of the core. The macro must be placed away from switching logic and
the substrate currents that it injects, and no safe distance has been
characterised. Because the abstract blocks only Metal1 and Metal2, a router
may cross the core on Metal3 and above. Coupling from such wires into the
divider nodes was not simulated, and a routing blockage over the core
avoids it.

The three outputs swing between vss and the core supply (1.08 to 1.32 V in
operation). They must pass through a level shifter to reach any other
voltage domain.

.. list-table:: Views
   :header-rows: 1

   * - View
     - File
     - Made by
   * - Abstract (LEF)
     - lef/okepor.lef
     - ``make lef``, from the drawn core by layout/okepor_lef.py
   * - Behavioural model (SystemVerilog)
     - model/okepor.sv
     - written by hand; its testbench model/okepor_tb.sv runs in Icarus
       Verilog with ``make sv``

The behavioural model has the ports of the layout, with vdd and vss as real
inputs in volts and reset_n, por and bod_n as logic outputs. It releases
reset_n a fixed delay after the supply rises through the rising trip and
asserts it at once under the falling trip, and por is reset_n inverted.
bod_n follows a brown-out threshold with a hysteresis and a release delay of
its own in the same way, and is held low while reset_n is low. Under the
floor every output is X. The parameters below are the model's defaults.
Other corners are given by setting them, and the model warns at time zero
when one lies outside its range at the locked corners.

.. list-table:: Behavioural model parameters
   :header-rows: 1

   * - Parameter
     - Default
     - Unit
   * - RISE_TRIP
     - 0.9023
     - V
   * - HYSTERESIS
     - 0.04758
     - V
   * - RELEASE_DELAY
     - 3.73
     - us
   * - FLOOR
     - 0.1910
     - V
   * - BOD_RISE
     - 0.9885
     - V
   * - BOD_HYSTERESIS
     - 0.02508
     - V
   * - BOD_RELEASE_DELAY
     - 3.73
     - us

The brown-out path's release delay was not measured. BOD_RELEASE_DELAY is
taken as the reset path's release delay, because the brown-out path copies
its comparator and Schmitt trigger. The model leaves out supply current,
the lag of the dividers on fast ramps beyond one fixed delay, any delay of
an assertion, mismatch, temperature and the outputs' edges and drive.

Deviations and open items
-------------------------

.. list-table::
   :header-rows: 1

   * - Item
     - Reason
   * - R3 and R6 are rppd, not rhigh
     - rhigh's -2300 ppm/K and wide corner spread break the tap compensation,
       and with rhigh loads the drift is 105 to 204 mV (design review, case 1)
   * - Rising trip and drift at the crossings
     - with 3 sigma the rising trip leaves the 0.78 to 1.02 V window at
       slow_rlow and at fast_rhigh, and the drift exceeds 25 mV at both
       (Electrical characteristics, run CI crossings). The hand budget in
       the design notes (Trip spread at the crossings) and three recorded
       attempts (doc/attempts) show these out of reach without trim.
   * - Brown-out rising threshold at slow_rlow
     - the threshold follows the rising trip's corner shift and lies over
       the 1.07 V limit at every temperature (Brown-out output, run CI
       crossings), but inside the rated range. The design notes (Brown-out
       divider) and three recorded attempts (doc/attempts) show it out of
       reach without a reference that does not follow the MOS corners.
   * - Brown-out margin at the crossings
     - printed, not rated. At fast_rhigh the margin, mean less 3 sigma,
       lies under 30 mV at every temperature (Brown-out output, run CI
       crossings). At the crossings the threshold cannot keep both its
       ceiling and its margin, and the ceiling is kept, because bod_n
       asserted inside the rated range would stop a working system. bod_n is
       still held low while RESET_N is asserted, so it never rises before
       RESET_N.
   * - Supply current, 2.5 uA stretch
     - the whole macro draws more than 2.5 uA at 1.2 V, 27 C, typical
       (Electrical characteristics, run CI). The brown-out divider and its
       comparator add about 0.8 uA to the reset path's 1.9 uA (design notes,
       Brown-out divider). The row of 3.0 uA for the whole macro is met.
   * - Divider slope and M1 saturation at fast, 105 C
     - design targets, not rows. The slope is 1.47 V/V (1.43 V/V at fs) and
       M1 is 81 mV out of saturation (108 mV at fs), while every row is met
       (design notes, Open targets of the plan).

okepor has no digital logic, so there is no logic bench, flow or logic
fault.
