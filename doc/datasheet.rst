okepor power-on reset
=====================

okepor holds RESET_N low while the 1.2 V core supply of an IHP SG13G2 chip
rises, and releases it when VDD crosses a rising trip near 0.90 V. The trip
moves by about 5 mV from -40 to 105 C at each locked process corner, with no
reference, no bias input and no trim. RESET_N is asserted again when VDD
falls about 40 to 51 mV under the rising trip. A second output, bod_n, is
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
     - 250.52, 0 to 250.82, 0.3
     - core supply, 1.08 to 1.32 V in operation
   * - vss
     - ground
     - Metal2
     - 249.92, 0 to 250.22, 0.3
     - ground and substrate
   * - reset_n
     - output
     - Metal2
     - 251.12, 0 to 251.42, 0.3
     - reset, active low, CMOS from an inverter of 1/0.13 um PMOS and
       0.5/0.13 um NMOS
   * - por
     - output
     - Metal2
     - 251.72, 0 to 252.02, 0.3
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
layout). bod_n leaves the core under the brown-out path, 182.82 um left of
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
   * - under 0.213 V
     - not defined; it can follow VDD at 105 C on a slow ramp, and is under
       0.2 VDD from 0 V at -40 C
   * - from 0.213 V up to the rising trip
     - asserted, under 0.2 VDD (under 5.3e-5 VDD from 0.6 V to 30 mV under
       the trip)
   * - rising through the trip
     - one rising edge, 2.8 to 5.1 us after VDD passes the trip on a 100 us
       ramp
   * - 1.08 to 1.32 V
     - released, high
   * - falling through the falling trip
     - one falling edge, RESET_N under 0.2 VDD about 3.4 us later

On a fast ramp the dividers and the comparator lag, so RESET_N is released
above the trip by the ramp rate times their delay (Trip model). On a 10 us
ramp the release comes near the top of the ramp, and at slow and at -40 C
at typical after the ramp has reached 1.32 V.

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
     - one falling edge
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
reset_n, por and bod_n. The
locked corners are typical (tt, typical resistors, 27 C), slow (ss, high
resistance, 1.08 V, -40 C) and fast (ff, low resistance, 1.32 V, 105 C). The
crossings are slow_rlow (ss, low resistance) and fast_rhigh (ff, high
resistance), both at 1.08 V.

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
     - ``make characterise`` (the ``signoff sim`` commands of the design
       notes, Datasheet characterisation), nominal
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
     - 0.8323
     - 0.9021
     - 0.9693
     - V
     - CI
   * - Rising trip, 3 sigma mismatch
     - locked corners (trip bench)
     - 0.8271
     -
     - 0.9749
     - V
     - CI
   * - Rising trip, 3 sigma mismatch
     - crossings (trip bench)
     - 0.7468
     -
     - 1.0608
     - V
     - CI crossings
   * - Trip sigma from mismatch
     - locked corners, -40, 27 and 105 C, 30 samples
     - 1.711
     - 1.846
     - 1.956
     - mV
     - CI
   * - Falling trip
     - typical 27 C, slow -40 C, fast 105 C, 1 ms ramp down (hyst bench)
     - 0.7949
     - 0.8549
     - 0.9148
     - V
     - CI
   * - Falling trip
     - crossings, -40 and 105 C (hyst bench)
     - 0.7111
     -
     - 1.0063
     - V
     - CI crossings
   * - Hysteresis
     - rising minus falling trip, locked corners (hyst bench)
     - 39.82
     - 47.18
     - 51.46
     - mV
     - CI
   * - Hysteresis
     - crossings, -40 and 105 C (hyst bench)
     - 41.24
     -
     - 48.19
     - mV
     - CI crossings
   * - Drift
     - highest minus lowest rising trip, -40 to 105 C, locked corners
     - 4.07
     - 4.07
     - 5.09
     - mV
     - CI
   * - Drift
     - crossings
     - 32.98
     -
     - 36.95
     - mV
     - CI crossings
   * - Release delay
     - after VDD crosses the rising trip, 100 us ramp, locked corners
     - 2.79
     - 3.68
     - 5.10
     - us
     - CI
   * - Release delay
     - crossings, -40 and 105 C
     - 2.70
     -
     - 5.00
     - us
     - CI crossings
   * - Lowest VDD with RESET_N under 0.2 VDD
     - every corner and crossing, -40 and 105 C, ramps of 10 ms, 1 ms and
       100 us from 0 V
     - 0
     - 0.1825
     - 0.2129
     - V
     - characterise
   * - Lowest VDD with RESET_N under 0.1 V
     - as above
     - 0
     - 0.1257
     - 0.1496
     - V
     - characterise
   * - Supply current, released
     - 1.2 V, 27 C, typical
     -
     - 1.894
     -
     - uA
     - CI
   * - Supply current, released
     - 1.08 to 1.32 V, -40 to 105 C, locked corners
     - 1.268
     -
     - 2.811
     - uA
     - characterise
   * - Supply current, asserted
     - VDD 0.7 V, -40 to 105 C, locked corners
     - 0.296
     - 0.514
     - 0.884
     - uA
     - characterise
   * - RESET_N rise time
     - 10 to 90 % into 1 pF, at the release, locked corners
     - 27.8
     - 32.2
     - 42.8
     - ns
     - CI
   * - RESET_N rise time
     - crossings, -40 and 105 C
     - 24.4
     -
     - 52.5
     - ns
     - CI crossings
   * - RESET_N fall time
     - 90 to 10 % into 1 pF, at the assertion, locked corners
     - 39.5
     - 43.8
     - 49.7
     - ns
     - CI
   * - RESET_N fall time
     - crossings, -40 and 105 C
     - 32.6
     -
     - 64.6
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
   * - Brown-out delay
     - VDD falling through the falling trip to RESET_N under 0.2 VDD, dip
       to 0.65 V with 0.55 V/us edges, locked corners
     - 3.33
     - 3.33
     - 3.52
     - us
     - characterise
   * - Shortest dip that asserts RESET_N
     - flat bottom at 0.65 V, 0.55 V/us edges, locked corners
     - 1.33
     - 1.84
     - 2.23
     - us
     - characterise
   * - Comparator start-up
     - ramp to VDD 0.75 V, 10 mV input, output swing over VDD, locked
       corners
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
figure is worst hot (the lowest valid VDD). The start-up bench drives the
comparator inside the extracted core, with its taps forced through 100 ohm
and the drawn Schmitt trigger as its load. The lowest valid VDD is the
highest of the three ramps at each condition. The 10 ms ramp gives the
highest figure at slow, because the buffer's leakage needs that long to
charge the 1 pF line, and the 100 us ramp at fast, where rst lags VDD. At
-40 C RESET_N is valid from 0 V at every corner.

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
     - 0.1470 / 0.1257
     - 0.1825 / 0
     - 0 / 0
   * - slow
     - -40
     - 0 / 0
     - 0 / 0
     - 0 / 0
   * - slow
     - 105
     - 0.1674 / 0
     - 0 / 0
     - 0 / 0
   * - fast
     - -40
     - 0 / 0
     - 0 / 0
     - 0 / 0
   * - fast
     - 105
     - 0.1437 / 0.1273
     - 0.1625 / 0.1425
     - 0.2076 / 0
   * - slow_rlow
     - -40
     - 0 / 0
     - 0 / 0
     - 0 / 0
   * - slow_rlow
     - 105
     - 0.1665 / 0
     - 0 / 0
     - 0 / 0
   * - fast_rhigh
     - -40
     - 0 / 0
     - 0 / 0
     - 0 / 0
   * - fast_rhigh
     - 105
     - 0.1466 / 0.1339
     - 0.1659 / 0.1496
     - 0.2129 / 0

.. list-table:: Rising trip at each corner, nominal, 1 ms ramp (drift bench, run CI)
   :header-rows: 1

   * - Corner
     - -40 C
     - 0 C
     - 27 C
     - 70 C
     - 105 C
     - Drift
   * - typical
     - 0.8988
     - 0.9013
     - 0.9021
     - 0.9013
     - 0.8980
     - 4.07 mV
   * - slow
     - 0.9663
     - 0.9686
     - 0.9693
     - 0.9681
     - 0.9642
     - 5.09 mV
   * - fast
     - 0.8323
     - 0.8353
     - 0.8366
     - 0.8370
     - 0.8347
     - 4.73 mV

.. image:: trip_temperature.png
   :alt: rising trip against temperature at the locked corners

.. list-table:: Supply current (uA), nominal (idd bench, run characterise)
   :header-rows: 1

   * - Corner
     - T (C)
     - Asserted, 0.7 V
     - Released, 1.08 V
     - Released, 1.2 V
     - Released, 1.32 V
   * - typical
     - -40
     - 0.424
     - 1.546
     - 1.885
     - 2.169
   * - typical
     - 27
     - 0.514
     - 1.554
     - 1.894
     - 2.197
   * - typical
     - 105
     - 0.644
     - 1.639
     - 1.969
     - 2.282
   * - slow
     - -40
     - 0.296
     - 1.268
     - 1.606
     - 1.880
   * - slow
     - 27
     - 0.374
     - 1.268
     - 1.585
     - 1.882
   * - slow
     - 105
     - 0.486
     - 1.332
     - 1.633
     - 1.929
   * - fast
     - -40
     - 0.618
     - 1.923
     - 2.271
     - 2.588
   * - fast
     - 27
     - 0.719
     - 1.955
     - 2.320
     - 2.659
   * - fast
     - 105
     - 0.884
     - 2.081
     - 2.453
     - 2.811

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
This applies to the 10 us ramp at slow and at -40 C at typical.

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
     - 0.27 mV
     - 0.28 mV
     - 0.31 mV
     - 8 mV
   * - 1 ms
     - not fitted, 0 and 70 C
     - 0.53 mV
     - 0.55 mV
     - 0.57 mV
     - 8 mV
   * - 100 us
     - fitted
     - 0.66 mV
     - 0.65 mV
     - 0.52 mV
     - 8 mV
   * - 100 us
     - not fitted, 0 and 70 C
     - 0.29 mV
     - 0.90 mV
     - 0.64 mV
     -
   * - 30 us
     - not fitted, five temperatures
     - 4.66 mV
     - 3.87 mV
     - 3.65 mV
     - 8 mV
   * - 10 us
     - fitted
     - 0.87 mV
     - 1.19 mV
     - 0.56 mV
     - 8 mV
   * - 10 us
     - not fitted, 0 and 70 C
     - 1.68 mV
     - 1.69 mV
     - 1.45 mV
     -
   * - Drift predicted on the 1 ms ramp
     -
     - 4.13 mV
     - 5.15 mV
     - 4.49 mV
     -
   * - Trip noise at 27 C, rms, estimate from .noise
     -
     - 91 uV
     - 85 uV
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
     - 1.742
     - 1.753
     - +0.17 / +0.32
   * - typical
     - 27
     - 1.880
     - 1.846
     - +0.24 / +0.40
   * - typical
     - 105
     - 1.921
     - 1.915
     - +0.16 / +0.28
   * - slow
     - -40
     - 1.776
     - 1.797
     - +0.00 / -0.23
   * - slow
     - 27
     - 1.904
     - 1.894
     - +0.24 / +0.36
   * - slow
     - 105
     - 1.972
     - 1.956
     - +0.18 / +0.28
   * - fast
     - -40
     - 1.723
     - 1.711
     - +0.29 / +0.41
   * - fast
     - 27
     - 1.822
     - 1.793
     - +0.23 / +0.39
   * - fast
     - 105
     - 1.920
     - 1.914
     - +0.16 / +0.22

``python3 doc/sigma_table.py`` prints this table from the spec folder of a
signoff run. The seed-by-seed differences are those of the model's
predicted trip for each draw against the trip bench's sample, both on the
1 ms ramp.

.. image:: trip_ramp.png
   :alt: rising trip against ramp time from 10 us to 10 ms

Brown-out output
----------------

bod_n is high wherever VDD lies in the rated range and goes low on a sag
before RESET_N does. Its rising threshold must lie under 1.08 V, less the
3 sigma of mismatch and the lag of a 1.32 V/ms ramp, and its falling
threshold must lie at least 30 mV over the rising trip of the same part, so
that bod_n falls while the logic still runs. The margin below is that
falling threshold less the rising trip, taken sample by sample.

The trip bench gives the thresholds. Its ramp turns 10 us after bod_n rises
and falls at the same rate until bod_n falls, so each of its 30 mismatch
samples gives the rising trip and both brown-out thresholds on the
1.32 V/ms slope.

The brownout bench (run CI) dips VDD to 15 mV over the rising trip of its
own first run, under every brown-out falling threshold, where bod_n falls
and rises once and RESET_N stays high. Its dip to 1.0 V lies under the
brown-out falling threshold at slow and over it at typical and fast, and
leaves RESET_N high with at most one bod_n edge each way.

RESET_N in supply dips
----------------------

.. image:: brownout.png
   :alt: RESET_N on a supply ramp with a deep and a shallow dip, typical

A dip under the falling trip asserts RESET_N, and it is released again once
VDD rises through the rising trip. A dip that stays above the rising trip
leaves RESET_N high. The brownout bench (run CI) checks both at the locked
corners with dips to 0.65 and 1.0 V. At the crossing fast_rhigh the falling
trip is 0.711 V at 105 C, so a dip must go under that level to be seen at
every corner.

.. list-table:: Brown-out response, dips to 0.65 V with 0.55 V/us edges (dip bench, run characterise)
   :header-rows: 1

   * - Figure
     - Typical, 27 C
     - Slow, -40 C
     - Fast, 105 C
   * - Falling trip, 1.32 V/ms
     - 0.8549 V
     - 0.9148 V
     - 0.7949 V
   * - Delay from the falling trip to RESET_N under 0.2 VDD
     - 3.33 us
     - 3.52 us
     - 3.34 us
   * - Shortest flat bottom that asserts
     - 1.84 us
     - 1.33 us
     - 2.23 us
   * - That dip's time under the falling trip
     - 2.58 us
     - 2.29 us
     - 2.75 us
   * - RESET_N under 0.2 VDD in that dip
     - 0.20 us
     - 0.70 us
     - 0.29 us

The shortest flat bottom is found to 39 ns. A dip that short still asserts
RESET_N, but only briefly, because the comparator finishes the assertion
after VDD has come back. A dip 39 ns shorter leaves RESET_N at 0.99 VDD or
more.

Layout
------

.. image:: okepor_layout.png
   :alt: layout of the okepor core

The core is one cell drawn from the kit's PCells by layout/okepor_layout.py,
29519 um² (bounding box, run CI layout). The reset path takes the right half
and the brown-out path the left half, drawn as its mirror image. Each
comparator's input pair is in common centroid, the gate dividers lie along
the top over their transistors, and the load resistors R7 and R3 run the
full height side by side in the middle, with R6 at the right edge. The core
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

okepor is a hard macro of 283.13 x 104.26 um. It uses Metal1 and Metal2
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
     - 0.04763
     - V
   * - RELEASE_DELAY
     - 3.73
     - us
   * - FLOOR
     - 0.1825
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
     - slow_rlow reaches 1.0608 V and fast_rhigh 0.7468 V with 3 sigma, and
       the drift is 36.95 and 32.98 mV (run CI crossings). The hand budget in
       the design notes (Trip spread at the crossings) and three recorded
       attempts (doc/attempts) show these out of reach without trim.
   * - Brown-out rising threshold at slow_rlow
     - the threshold follows the rising trip's corner shift and reaches
       1.164 V with 3 sigma at slow_rlow (run CI crossings), over the
       1.07 V limit but inside the rated range. The design notes (Brown-out
       divider) and three recorded attempts (doc/attempts) show it out of
       reach without a reference that does not follow the MOS corners.
   * - Brown-out margin at the crossings
     - printed, not rated. At fast_rhigh, 105 C the falling threshold lies
       22.4 mV over the rising trip with 3 sigma (run CI crossings), against
       30 mV. At the crossings the threshold cannot keep both its ceiling and
       its margin, and the ceiling is kept, because bod_n asserted inside the
       rated range would stop a working system. bod_n is still held low while
       RESET_N is asserted, so it never rises before RESET_N.
   * - Supply current, 2.5 uA stretch
     - the whole macro draws 2.708 uA at 1.2 V, 27 C, typical (run CI). The
       brown-out divider and its comparator add about 0.8 uA to the reset
       path's 1.9 uA (design notes, Brown-out divider). The row of 3.0 uA for
       the whole macro is met.
   * - Divider slope and M1 saturation at fast, 105 C
     - design targets, not rows. The slope is 1.47 V/V (1.43 V/V at fs) and
       M1 is 81 mV out of saturation (108 mV at fs), while every row is met
       (design notes, Open targets of the plan).

okepor has no digital logic, so there is no logic bench, flow or logic
fault.
