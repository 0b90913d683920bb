Design notes
============

Characterisation of the kit
---------------------------

Resistors
~~~~~~~~~

``make resistors`` (design/resistors.py) measures one 0.5 x 40 um unit of each
resistor at the three resistor corners and -40, 27 and 105 C with typical
transistors, and its output noise density between 100 kHz and 1 MHz in
``.noise``. The sheet figures include the heads of the unit.

.. list-table:: ``make resistors``, unit 0.5 x 40 um
   :header-rows: 1

   * - Resistor
     - Corner
     - -40 C (ohm/sq)
     - 27 C (ohm/sq)
     - 105 C (ohm/sq)
     - TC -40 to 27 C (ppm/K)
     - TC 27 to 105 C (ppm/K)
   * - rhigh
     - typ
     - 1888
     - 1623
     - 1353
     - -2098
     - -2136
   * - rhigh
     - wcs
     - 2359
     - 2028
     - 1690
     - -2098
     - -2136
   * - rhigh
     - bcs
     - 1418
     - 1218
     - 1015
     - -2098
     - -2136
   * - rppd
     - typ
     - 253
     - 256
     - 260
     - 137
     - 193
   * - rppd
     - wcs
     - 279
     - 281
     - 285
     - 138
     - 194
   * - rppd
     - bcs
     - 228
     - 230
     - 234
     - 136
     - 192

Both resistors make thermal noise in ``.noise``: the output density of every
unit lies within 1 % of sqrt(4kTR) at all three temperatures (for example
46.6 nV/sqrt(Hz) for 129.8 kohm of rhigh at 27 C). Below 10 kHz rhigh adds
flicker noise at 1 uA of bias (57 nV/sqrt(Hz) at -40 C against 44 nV/sqrt(Hz)
of thermal noise), so the band is kept above it.

The temperature coefficients hold at every corner, so the loads' +170 ppm/K
nominal (about +165 ppm/K measured over the range) is what the dividers'
zero-TC bias must cancel, while rhigh would need 13 times as much.

Transistors
~~~~~~~~~~~

``make devices`` (design/devices.py) fits threshold, threshold
coefficient, mobility exponent and mu·Cox of sg13_lv devices at tt from
transfer curves at -40, 27 and 105 C, and finds the gate drive at which the
drain current is equal at -40 and 105 C (ZTC) and at which the current times
an rppd load is (flat). It writes design/devices.toml, which design/size.py
reads.

.. list-table:: ``make devices``, selected lengths (W = 1 um unless sized)
   :header-rows: 1

   * - Device
     - W/L (um)
     - VT (V)
     - dVT/dT (mV/K)
     - Mobility exponent
     - ZTC gate (V)
     - Flat gate with rppd (V)
   * - nmos
     - 1/0.13
     - 0.448
     - -0.735
     - -0.76
     - 0.964
     - 0.990
   * - nmos
     - 1/1
     - 0.243
     - -0.874
     - -1.89
     - 0.513
     - 0.521
   * - nmos
     - 1/10
     - 0.194
     - -0.889
     - -2.08
     - 0.441
     - 0.448
   * - nmos (M1)
     - 8 x 2/8.75
     - 0.195
     - -0.912
     - -2.20
     - 0.435
     - 0.441
   * - pmos
     - 1/0.13
     - -0.398
     - +0.729
     - -0.69
     - 0.997
     - 1.040
   * - pmos
     - 1/1
     - -0.334
     - +0.634
     - -1.10
     - 0.671
     - 0.688
   * - pmos (M2)
     - 4 x 1.4/7.5
     - -0.327
     - +0.640
     - -1.15
     - 0.652
     - 0.667

A long sg13_lv_nmos has a much lower threshold than a short one (0.19 V at 10
um against 0.45 V at 0.13 um). M1 and M2 are series stacks of devices with
one gate, because the kit's MOS model is stated valid only up to 10 um, and
``make devices`` characterises each stack as drawn. Each device of a stack
carries its own short-channel edges, so the first NMOS stack (2 x 0.5/8.75 um)
had the threshold of a 10 um device and a flat gate 11 mV above that of one
17.5 um device. The stacks are 2 um and 1.4 um wide since the attempts
against the crossings (Trip spread at the crossings), which lowers the NMOS
flat gate by 18 mV. The table rows of M1 and M2 are from ``make devices`` on
2026-12-24 with the present stacks. The PMOS
mobility exponent is near -1.1, not the -2 that the paper assumes, so size.py
takes the measured exponent.

Sizing
~~~~~~

``make size`` (design/size.py) solves equations 11 to 16 of the paper's
section V with the measured devices and the rppd coefficient for a trip of
0.90 V and taps of 0.32 V. With the present stacks its first cut is kN 0.500,
kP 0.751, R3 38.1 and R6 26.6 rppd units, VGS1 0.450 V and VSG2 0.676 V, ID1
299 nA and ID2 236 nA (kN 0.520 and R3 34.0 with the first stacks).
The netlists round these to whole units and were then tuned on the trip
itself (below).

Dividers
~~~~~~~~

``make divider`` (design/divider.py sweep) sweeps VDD with both dividers as
netlisted and hyst tied high, and prints at the crossing the trip, the tap,
the slope of vp - vn against VDD, M1's VDS - VDsat (PSP's own vdss), the trip
step with hyst low and MH's on-resistance against RH. The table is of the
first stacks and counts (R1 22, R2 24, R3 39, R4 35, R6 22). The present
netlists are under Trip spread at the crossings.

.. list-table:: ``make divider``
   :header-rows: 1

   * - Corner
     - T (C)
     - Crossing (V)
     - Tap (V)
     - Slope (V/V)
     - M1 VDS - VDsat (mV)
     - Hysteresis step (mV)
   * - typical
     - -40 / 27 / 105
     - 0.9037 / 0.9075 / 0.9030
     - 0.322 / 0.308 / 0.308
     - 3.15 / 2.48 / 1.78
     - 112 / 49 / -11
     - 31.1 / 32.2 / 29.9
   * - slow
     - -40 / 27 / 105
     - 0.9856 / 0.9911 / 0.9877
     - 0.380 / 0.357 / 0.352
     - 3.50 / 2.78 / 2.12
     - 171 / 99 / 34
     - 32.4 / 34.0 / 34.1
   * - fast
     - -40 / 27 / 105
     - 0.8199 / 0.8227 / 0.8199
     - 0.276 / 0.266 / 0.273
     - 2.80 / 2.13 / 1.43
     - 65 / 8 / -46
     - 29.3 / 28.8 / 25.2

The crossing drifts by 4.5, 5.5 and 2.9 mV at typical, slow and fast. At
1.2 V, 27 C, typical, okepor_ndiv draws 0.718 uA and okepor_pdiv 0.888 uA. MH's
on-resistance is at most 3.7 % of RH. M1's margin is that of the upper device
of the stack, which leaves saturation first. One unit of 48 in the NMOS gate
divider moves the trip by about 15 mV.

``make divider-loads`` (design/divider.py loads) keeps the gate ratios and
replaces R3 and R6 by rhigh of equal resistance at 27 C: the drift becomes
138, 105 and 204 mV at typical, slow and fast, against 4.5, 5.5 and 2.9 mV
with rppd.

Comparator
~~~~~~~~~~

Runs of okepor_comp alone with the Schmitt trigger as its load, made with
scratch decks on design/kit.py and not kept in the repository:

* current at 1.2 V, 27 C, typical, both inputs at 0.3 V: 0.300 uA (0.345 uA
  with the inputs at 0.45 and 0.15 V)
* tail at slow, 0.75 V, inputs at 0.2 V: 217 mV across RT, about 43 nA
* output high at fast, 105 C, 1.08 V, +10 mV input: 1.041 V, against the
  Schmitt trigger's upper threshold of 0.584 V there
* at VDD 0.5 and 0.6 V with inn at VDD and inp at 0 V the output stays under
  3 mV at tt, ss and ff, -40, 27 and 105 C
* resolve time, typical, 1.2 V, 0.3 V ± 5 mV through 1 Mohm: 1.30 us
  falling, 1.06 us rising
* input offset sigma: 1.27 mV (typical, 1.2 V, 100 seeds), 1.59 mV (slow,
  0.75 V, 40 seeds), 1.41 mV (fast, 1.32 V, 40 seeds)
* the start-up bench over 45 crossings of process (tt, ss, ff, sf, fs),
  resistor corner and temperature gave a swing of at least 0.867 (ff, wcs,
  105 C)

Schmitt trigger and buffer
~~~~~~~~~~~~~~~~~~~~~~~~~~

``make schmitt`` (design/schmitt.py) drives the Schmitt trigger with a
triangle through 1 Mohm, loads it with the buffer and the buffer with 1 pF.

.. list-table:: ``make schmitt``
   :header-rows: 1

   * - Corner
     - VDD (V)
     - VIH (V)
     - VIL (V)
     - Peak current (uA)
     - Leakage (nA)
   * - typical
     - 0.60 / 0.90 / 1.32
     - 0.344 / 0.508 / 0.725
     - 0.166 / 0.296 / 0.485
     - 0.12 / 0.52 / 1.54
     - 0.08 / 0.16 / 0.51
   * - slow
     - 0.60 / 0.90 / 1.32
     - 0.386 / 0.539 / 0.762
     - 0.129 / 0.271 / 0.467
     - 0.06 / 0.46 / 1.76
     - 0.00 / 0.02 / 0.10
   * - fast
     - 0.60 / 0.90 / 1.32
     - 0.311 / 0.477 / 0.700
     - 0.194 / 0.325 / 0.510
     - 0.18 / 0.53 / 1.32
     - 7.0 / 8.6 / 12.3

RESET_N rises in 22 to 27 ns and falls in 25 to 35 ns into 1 pF at 0.9 V.

Whole detector
--------------

The figures of the README come from runs of each bench at each corner on
the schematic (``signoff sim signoff/okepor.toml BENCH --corner C``). The
mismatch runs also check the kit's rhigh mismatch bias (design review, case
6): the mean of 30 samples against the nominal trip, both from the trip bench
at the same corner and temperature (``signoff sim signoff/okepor.toml trip
--samples 0 --at temp=T`` for the nominal).

.. list-table:: trip bench, 30 mismatch samples against the nominal run
   :header-rows: 1

   * - Corner
     - T (C)
     - Nominal (V)
     - Mean (V)
     - Shift (mV)
     - Sigma (mV)
   * - typical
     - -40 / 27 / 105
     - 0.9079 / 0.9111 / 0.9063
     - 0.9079 / 0.9112 / 0.9063
     - +0.08 / +0.04 / +0.01
     - 2.84 / 3.14 / 3.41
   * - slow
     - -40 / 27 / 105
     - 0.9910 / 0.9952 / 0.9915
     - 0.9911 / 0.9953 / 0.9915
     - +0.09 / +0.06 / +0.03
     - 2.81 / 3.11 / 3.47
   * - fast
     - -40 / 27 / 105
     - 0.8232 / 0.8258 / 0.8224
     - 0.8232 / 0.8258 / 0.8224
     - +0.06 / +0.03 / -0.03
     - 2.88 / 3.14 / 3.28

The mismatch runs are ``signoff sim signoff/okepor.toml trip --corner C``
with 30 samples, and the nominal runs are those of the retuned dividers
(below). The shift of under 0.1 mV is the kit effect, which the 20 um² rhigh
unit keeps far below the 3 to 11 mV that a small unit would give. The sigma
grows when hot because the slope of vp - vn falls. Two of the 90 runs at fast
(27 C sample 8 and 105 C sample 7) stopped with 'timestep too small' at node
vdd as RESET_N was released, and their trips (0.8221 and 0.8218 V) come from
copies of their decks with the transient's step capped at 0.1 us.

The whole trip row (270 runs of the 1 ms ramp stopped at 1.12 V) took 1.4 s a
run on average and 2.1 s at most, 6.5 minutes of CPU in all, about one minute
on 7 cores (``python3 design/run_times.py build/signoff/okepor/spec/trip``
after that run).

Open targets of the plan
------------------------

The slope and M1's saturation are targets of the plan, not rows of the
specification, and stand in signoff/pending under keys with no colon. The
crossings are rows of the okepor_crossings configuration.

Slope of vp - vn at the crossing
   The plan asks for 3 V/V or more at every corner and temperature. The kept
   design gives 1.47 V/V at fast, 105 C and 3.65 V/V at slow, -40 C
   (``make divider``, 2026-12-24). At the flat bias this kit gives 10 to 20 uA
   per square at any length, so a 0.3 uA branch needs W/L near 0.03, M1 is
   long, its flat gate sits near 0.44 V and kN near 0.49. The product
   kN·gm/ID is about 4 for every M1 length from 0.3 to 20 um, so length buys
   no slope, and vn = VDD - R3·ID1 takes 1 from it. At 105 C even a trip
   carried wholly on the PMOS tap would give about 2.6 V/V (Trip spread at
   the crossings, Ceilings), so the target is out of reach at fast, 105 C.
   Attempts: M1 lengths of 0.3 to 20 um in the sizing sweep (slope unchanged
   within 10 %), a tap target raised from 0.28 to 0.32 V (1.2 to 1.48 V/V at
   fast, 105 C), and a tap raised to 0.39 V in attempt 3 against the
   crossings (1.75 V/V). The measured trip sigma is 3.1 to 4.0 mV, so the
   mismatch budget of the plan (15 mV at 3 sigma) still holds with the lower
   slope.

M1 saturation at fast, 105 C
   M1's VDS - VDsat at the crossing is -81 mV there in the kept design,
   against -46 mV before the stacks were widened, because the wider stack has
   a lower threshold and flat gate. A 0.28 V tap gave -36 mV on the first
   stacks and a 0.32 V tap -10 mV. Attempt 3 raised the typical tap to
   0.39 V and gave +5 mV, with the slow, -40 C tap at 0.453 V and the
   comparator still resolving there, but its typical drift was 7.8 mV and
   its crossing spread no smaller, so it was not kept.

Crossings of transistor and resistor corners
   The okepor_crossings rows rise_trip and drift are unmet. The kept design
   gives 1.018 to 1.055 V with 36.9 mV of drift at slow_rlow and 0.753 to
   0.786 V with 33.0 mV at fast_rhigh (nominal, extracted). The budget, its
   ceilings and three recorded attempts are in Trip spread at the crossings.

Design failures
---------------

Swapped PMOS gate divider
   The first okepor_pdiv had R5 on top, so M2 never conducted and the taps
   never crossed. R4, the kP share, now runs from vdd to the gate.

Unit steps too coarse for the trip
   With 27 units in a gate divider, one unit moved the trip by about 18 mV
   and the drift by about 8 mV. The gate dividers now have 48 and 46 units,
   and M1's length trims its flat point.

First cut drift
   The square law put M1's flat gate 9 mV too high, so the first cut as a
   netlist drifted 6.9, 8.2 and 6.2 mV. Tuning kN and kP on the crossing at
   three temperatures and three corners brought it to 4.2, 5.6 and 4.2 mV.

Comparator too weak at fast, 105 C, 0.75 V
   With diode loads alone, ±10 mV swung the output only 0.77 of VDD, because
   10 mV splits the tail current only 1.25 to 1 there. A cross-coupled pair of
   half the diode size across the loads (loop gain about 0.5) doubled the
   gain and raised the swing to 0.88, with no measurable hysteresis.

Systematic offset of wide NMOS mirrors
   Mirror devices of W/L 1 or more let the diode sit within 3 UT of vss when
   hot, so diode and output sink saw different VDS. The offset reached -6 to
   -12 mV and the fast swing fell to 0.38 to 0.58. Units of 1/8 um fix both
   and keep the leakage small.

Comparator current with steered inputs
   A 1:1 PMOS mirror branch drew 0.47 uA at typical, 1.2 V with the inputs at
   0.45 and 0.15 V. A half-size NMOS into a PMOS mirror of gain 2 brought it
   to 0.345 uA.

Schmitt trigger crowbar current
   The first pull-down foot of 0.5/8 um let 4.9 uA through at slow, 1.32 V at
   the rising threshold. Feet and feedback devices of 0.3/10 um (NMOS) and
   0.5/6 um (PMOS) hold the peak to 1.3 to 1.8 uA.

Timestep too small at the release
   Some trip and hyst runs with mismatch stopped with 'timestep too small'
   at node vdd as rst regenerated (5 of 180 trip runs at the crossings, 7 of
   150 hyst runs at the locked corners, on the schematic). abstol=1e-13 and
   cshunt=1e-16 had been added until one sample set of 270 trip runs
   finished, and they are gone. The cause is the Schmitt trigger's
   regeneration. Its fold nodes pm and nm hold under a femtocoulomb, below
   the default charge tolerance, so truncation control never watched them,
   and a 1 us step carried rst across the whole regeneration in one Newton
   solve, where the PSP model returned NaN at pm. ``make steps``
   (design/steps.py) measures the growth time of the regeneration on the
   extracted core at the five corners at -40 and 105 C, and the longest step
   that lets truncation control see it start while Newton can still follow
   it (the subthreshold swing times ln 11 against 7·reltol·VDD). The bound is
   94 ns on the 1 ms ramp (slow_rlow, -40 C, assertion, growth time 21.5 ns)
   and 56 ns on the 100 us ramp (slow_rlow, 105 C, 11.6 ns), read from the
   step runs of 2026-12-24 on the extracted core with M1 and M2 as stacks
   of two. The 1 ms benches therefore step at most 80 ns, and the 100 us
   ramp of the release bench, the idd bench and the start-up bench at most
   50 ns. chgtol=1e-17 puts the fold nodes under truncation control. Both
   hold at every corner and sample because they follow from the growth
   time, not from one sample set.

   The bound was read on the stacks of two. On the present design (M1 eight
   2/8.75 um and M2 four 1.4/7.5 um devices, extracted core) every run of
   three sample sets finished and printed its figures, with no 'timestep
   too small' and no void run. The runs were made on 2026-12-24 with
   ``signoff sim signoff/okepor.toml trip --corner typical,slow,fast
   --samples 30 -j 3``, ``signoff sim signoff/okepor_crossings.toml trip
   --samples 30 -j 3`` and ``signoff sim CONFIG hyst --samples 30 -j 3``,
   where CONFIG is a scratch configuration (not kept) that holds the five
   corners and a hysteresis row of 30 samples. The hyst runs are at each
   corner's own temperature. The samples lost in the earlier runs at a
   1 us step (Kept design, Runs that stopped) are among those that
   finished.

   .. list-table:: 30 mismatch samples, extracted, 2026-12-24
      :header-rows: 1

      * - Bench and corner
        - T (C)
        - Runs finished
        - Mean
        - Sigma
        - Lowest to highest
      * - trip, typical
        - -40 / 27 / 105
        - 90 of 90
        - 0.8993 / 0.9025 / 0.8984 V
        - 1.47 / 1.55 / 1.62 mV
        - 0.8955 to 0.9015 / 0.8985 to 0.9048 / 0.8942 to 0.9006 V
      * - trip, slow
        - -40 / 27 / 105
        - 90 of 90
        - 0.9669 / 0.9699 / 0.9647 V
        - 1.51 / 1.60 / 1.66 mV
        - 0.9629 to 0.9692 / 0.9658 to 0.9723 / 0.9604 to 0.9671 V
      * - trip, fast
        - -40 / 27 / 105
        - 90 of 90
        - 0.8327 / 0.8370 / 0.8350 V
        - 1.42 / 1.50 / 1.61 mV
        - 0.8290 to 0.8347 / 0.8331 to 0.8391 / 0.8309 to 0.8371 V
      * - trip, slow_rlow
        - -40 / 27 / 105
        - 90 of 90
        - 1.0181 / 1.0377 / 1.0550 V
        - 1.62 / 1.74 / 1.83 mV
        - 1.0139 to 1.0205 / 1.0333 to 1.0403 / 1.0503 to 1.0577 V
      * - trip, fast_rhigh
        - -40 / 27 / 105
        - 90 of 90
        - 0.7858 / 0.7753 / 0.7527 V
        - 1.32 / 1.38 / 1.50 mV
        - 0.7823 to 0.7877 / 0.7716 to 0.7772 / 0.7488 to 0.7550 V
      * - hyst, typical
        - 27
        - 30 of 30
        - 47.79 mV
        - 0.29 mV
        - 47.25 to 48.43 mV
      * - hyst, slow
        - -40
        - 30 of 30
        - 52.17 mV
        - 0.31 mV
        - 51.53 to 52.84 mV
      * - hyst, fast
        - 105
        - 30 of 30
        - 40.36 mV
        - 0.26 mV
        - 39.99 to 40.94 mV
      * - hyst, slow_rlow
        - -40
        - 30 of 30
        - 48.68 mV
        - 0.31 mV
        - 48.02 to 49.27 mV
      * - hyst, fast_rhigh
        - 105
        - 30 of 30
        - 41.91 mV
        - 0.25 mV
        - 41.55 to 42.45 mV

   The rise_trip row, mean and 3 sigma, is met at the locked corners, from
   0.8285 V (fast, -40 C) to 0.9747 V (slow, 27 C). At the crossings it
   reaches 1.0605 V at slow_rlow, 105 C and 0.7482 V at fast_rhigh, 105 C,
   and only fast_rhigh at -40 C stays inside the window. Every hyst sample
   meets the hysteresis row, the widest 52.84 mV at slow against 60 mV.

KLU pivots at the release on the schematic
   ``signoff sim signoff/okepor.toml trip --schematic`` with 30 samples
   (2026-12-24) finished 268 of 270 runs. Typical, 27 C, sample 7 and
   typical, 105 C, sample 4 stopped with 'timestep too small' at node vdd at
   0.68264 and 0.68032 ms, as rst began to fall. The run was repeated from
   its deck with rst, out and the fold nodes pm and nm saved. rst had fallen
   from 0.900 to 0.882 V over the last two steps and the next step failed at
   every size down to 1e-19 s, so the solver could not converge at any step
   rather than miss a truncation limit. ``make steps`` on the schematic
   (design/steps.py schematic) gives a bound of 102 ns on the 1 ms ramp and
   124 to 323 ns at typical, so the 80 ns step was not the cause. The same
   deck finished with the sparse solver, with trapezoidal integration, and
   with KLU and pivrel=0.1, but not with gmin or pivtol changed. KLU
   refactors on the pivot order of its first factorization, and with the
   default relative pivot threshold of 1e-3 it kept a pivot that became tiny
   as the fold nodes regenerated. pivrel=0.1 makes it pivot again when an
   entry falls under a tenth of its column's largest. It is in the [spice]
   options of every configuration, because the cause is the solver's pivot
   choice and not one sample. On the extracted core the same option gives
   the same trip to seven digits (slow, 27 C, sample 1, 0.9694613 V) in no
   more time. With it, the schematic set of 270 trip runs finished 270
   (``signoff sim signoff/okepor.toml trip --schematic --samples 30``,
   2026-12-24), with 3 sigma trips of 0.8275 to 0.9732 V, and the hyst set
   of 30 samples at the five corners on the extracted core finished 150 of
   150 with hysteresis of 39.99 to 52.84 mV, as before the change
   (``signoff sim`` of the scratch configuration with a 30-sample
   hysteresis row, 2026-12-24).

Mismatch draws of the model bench all alike
   The first model bench gave a trip sigma of exactly 0 at typical, because
   its 12 mismatch decks appended their own ``.option seed`` after the
   header's, and ngspice keeps the first seed that it reads. The bench now
   replaces the seed in the header's option line (model/bench.py,
   mismatch_header), and the 12 draws give 3.69 mV of tap-difference spread
   and 1.17 mV of offset spread at typical.

Trip noise integrated past the comparator
   The first noise figure was 1.5 mV rms at typical, from the output noise
   at out over 100 Hz to 10 MHz divided by the low-frequency gain. Above the
   comparator's bandwidth the gain falls while the output stage's own noise
   does not, so that ratio counts noise that never reaches the trip. The
   bench now integrates the input noise referred to VDD from 10 Hz to
   1/(2 pi delay) of the 1 ms ramp (about 50 kHz), which gives 83 to 91 uV.

Brown-out dip above the falling trip
   The first brown-out bench dipped to 0.80 V. At fast the falling trip on
   a slow ramp is 0.795 V, so RESET_N fell only 13 to 14 us after VDD reached
   the bottom, and at fast_rhigh (falling trip 0.711 V at 105 C) it did not
   fall at all. The dip now goes to 0.65 V, under the falling trip at every
   corner of both configurations and above the 0.6 V from which reset must
   be held.

Edge count in the function bench
   The bench counts RESET_N's edges as a mean times a length, which came out a
   hair under 1 with the new options, so the run read ok = 0 although the
   detector released once. The counts are now compared with 0.5 and 1.5.

Nominal schematic runs that stopped at fast
   ``signoff sim signoff/okepor.toml BENCH --schematic --corner fast
   --samples 0`` stopped with 'timestep too small' at node vdd at 0.6318 ms
   for trip, drift, release, hyst and function, which share the 1 ms ramp and
   so the same step sequence up to the release. held, idd, startup and
   brownout finished, and so did every bench at typical and slow, the
   extracted core and the 90 trip samples at fast on the schematic
   (``signoff sim signoff/okepor.toml trip --schematic --corner fast
   --samples 30``, 2026-12-24). The trip deck was rerun from its own folder
   with the taps, the comparator and the Schmitt trigger's nodes saved
   (scratch decks, not kept). At 0.6318 ms VDD is 0.834 V, out is at 0.45 V
   and rst has fallen from 0.83 to 0.78 V over the last two steps, so the
   Schmitt trigger is regenerating and the buffer is about to switch the
   1 pF line. The next step failed at every size down to 1e-19 s.

   The same deck without klu went through the identical 7902 time points,
   every value within 2.4e-7 of the KLU run, and then stepped on past the
   release. So the stop is a linear solve that KLU cannot make at that
   matrix, as in the earlier case of KLU pivots at the release. ngspice's
   KLU refactors on the pivot order of its last full factorization and
   checks only for an exactly zero pivot. Without klu the extracted trip
   run took 233 s against 11 s, so KLU stays. The stop is a single point of
   the step sequence: with the ramp 1e-4 longer or shorter (24 runs), with
   the supply line at 5 to 20 ohm (7 runs) and with the ramp moved in steps
   of 1e-5 from -6e-4 to +3.8e-4 (98 runs besides the nominal), every run
   finished.

   The node that ngspice names is the supply pin. In the schematic it holds
   46 fF (AC current into vdd at 1 GHz), behind the 10 ohm line of the
   benches, a 0.5 ps pole with nothing of the chip's supply behind it. A
   core domain has its decoupling at every macro's pin, so every deck that
   feeds the core through the 10 ohm line now has 100 pF at vdd, a low
   figure for a domain of a few thousand gates. With it the nominal runs of
   every bench finish at typical, slow and fast on the schematic
   (``signoff sim signoff/okepor.toml BENCH --schematic --samples 0 --corner
   C`` for each bench and corner, 2026-12-24), with the trip at 0.90122,
   0.96533 and 0.83394 V, drift 4.08, 5.07 and 4.73 mV and hysteresis 45.49,
   49.49 and 38.36 mV at typical, slow and fast, within 0.1 mV of the runs
   without it. On the extracted core of the re-planned floorplan every bench
   finishes nominal at the three corners as well (``signoff sim
   signoff/okepor.toml BENCH --samples 0 --corner C``, 2026-12-25), with the
   trip at 0.90208, 0.96630 and 0.83467 V, drift 4.07, 5.09 and 4.73 mV and
   hysteresis 47.18, 51.46 and 39.82 mV. The sample sets finished too: 270
   of 270 trip runs on the schematic (``signoff sim signoff/okepor.toml trip
   --schematic --samples 30``, 2026-12-25, 3 sigma trips of 0.8275 to
   0.9732 V), and 270 of 270 at the locked corners and 180 of 180 at the
   crossings on the extracted core (``signoff run`` of signoff/okepor.toml
   and signoff/okepor_crossings.toml, 2026-12-25). The decoupling is the supply that the macro will see, not a
   cure of the solver: the perturbed runs above show that such a stop is a
   rare point of one step sequence (98 of the same ramps with the
   decoupling, the nominal among them, finished too), and one at another
   point would show as a failed row again.

Copies of the layout racing on one temp file
   A CI run in a clean clone ended in SIGNOFF FAIL because the faults check
   could not build the copy for the hysteresis switch fault. ``make layout``
   died inside the kit's PCell library with FileNotFoundError on a file in
   the system temp folder. The library writes a preprocessed copy of each
   device module to a fixed name there (via_stack_code_pre.py,
   ptap1_code_pre.py and so on) and deletes it after import, and the faults
   check builds its copies side by side, so one KLayout run deleted the file
   that another was reading. signoff runs every build step with TMPDIR set to
   /tmp, so the Makefile now gives each KLayout run (layout, layout-png) a
   TMPDIR of its own, build/tmp/TARGET inside the copy's own folder, and
   passes KLAYOUT_PATH to KLayout alone rather than exporting it to every
   tool. strace of ``make layout`` shows the modules written and removed
   under build/tmp/layout only.

Dividers retuned for the stacked key devices
--------------------------------------------

M1 and M2 are series stacks of two devices with one gate (2 x 0.5/8.75 um
and 2 x 0.7/7.5 um), so that each device stays inside the length range of
the kit's MOS model. ``make devices`` now characterises the stacks
themselves. The NMOS stack's flat gate with rppd is 0.459 V, 11 mV above the
single 17.5 um device, while the PMOS stack's is unchanged at 0.659 V. With
the old counts the trip rose from 0.909 to 0.927 V (trip bench, typical,
27 C, nominal).

The unit counts were tuned on the trip itself. One R1 unit less and one R3
unit more set the NMOS divider back on its flat bias at a lower trip, and one
R6 unit less centres the tilt between slow and fast. The counts are now
R1 22, RH 2, R2 24 (kN 0.500), R3 39, R4 35, R5 11 (kP 0.761) and R6 22,
with the unit geometry unchanged.

.. list-table:: nominal runs, ``signoff sim signoff/okepor.toml trip --corner C --samples 0 --at temp=T`` and ``drift --corner C --samples 0``
   :header-rows: 1

   * - Corner
     - Trip at -40 / 27 / 105 C (V)
     - Drift (mV)
   * - typical
     - 0.9079 / 0.9111 / 0.9063
     - 4.85
   * - slow
     - 0.9910 / 0.9952 / 0.9915
     - 4.23
   * - fast
     - 0.8232 / 0.8258 / 0.8224
     - 3.42

Before the retune the same runs gave 0.9227 / 0.9270 / 0.9218 V and 5.21 mV
at typical, 1.0059 / 1.0112 / 1.0080 V and 5.47 mV at slow, and
0.8377 / 0.8411 / 0.8352 V and 5.87 mV at fast. The drift run at slow
before the retune stopped with 'timestep too small' at node vdd (0.766 ms, as
RESET_N was released at 27 C), and its figure comes from a copy of that deck
with the transient's step capped at 0.1 us.

Trip spread at the crossings
----------------------------

The trip rests on the absolute product R·ID, so the rppd sheet and the
transistor corners move it. ``make budget`` (design/budget.py) splits the
shift of the crossing of the taps against typical at the same temperature
into first-order terms::

    dVt = (-Vt·dR/R - (Vt - tap)·dβn/βn - tap·dβp/βp + (a/kN)·dVTn + (b/kP)·d|VTp|) / S

Here a = 1 - dvn/dVDD, b = dvp/dVDD and S = a + b - 1 are read at the
corner's own crossing from the divider sweep, with the netlists as they stood
before the attempts below (M1 2 x 0.5/8.75 um, M2 2 x 0.7/7.5 um). The rppd
sheet comes from the kit's resistor corner library (260 ohm/sq typical, 234
at bcs and 286 at wcs). The kit's MOS corner sections scale PSP parameters
rather than give volts (toxo 1.04 at ss and 0.96 at ff, with flat-band,
threshold-offset and mobility factors beside it), so the threshold and
current-factor shifts of the M1 and M2 stacks are taken from their transfer
curves at tt, ss and ff, extrapolated from the steepest point of sqrt(ID).
The rhigh sheet (±25 %) cancels in the gate-divider ratios and reaches the
trip only through RT and RH, so it has no term.

.. list-table:: ``make budget``, 2026-12-24, inputs at the crossing
   :header-rows: 1

   * - Corner
     - T (C)
     - dVTn (mV)
     - dβn/βn (%)
     - d|VTp| (mV)
     - dβp/βp (%)
     - Tap (V)
     - a
     - b
     - S
   * - slow_rlow
     - -40 / 27 / 105
     - +43.2 / +43.0 / +42.9
     - -3.9 / -3.6 / -3.4
     - +52.2 / +52.7 / +52.9
     - +0.8 / -0.4 / -1.6
     - 0.398 / 0.386 / 0.395
     - 2.65 / 2.23 / 1.80
     - 1.59 / 1.36 / 1.20
     - 3.24 / 2.59 / 1.99
   * - fast_rhigh
     - -40 / 27 / 105
     - -42.4 / -42.1 / -41.8
     - +4.2 / +3.9 / +3.8
     - -55.3 / -55.7 / -56.1
     - +0.2 / +1.1 / +1.9
     - 0.258 / 0.240 / 0.235
     - 2.59 / 2.05 / 1.41
     - 1.41 / 1.19 / 1.04
     - 3.01 / 2.24 / 1.45

kN is 0.500 and kP 0.761 at every corner. The terms, their sum and the
simulated shifts are:

.. list-table:: trip shift against typical at the same temperature (mV)
   :header-rows: 1

   * - Term
     - slow_rlow -40 / 27 / 105 C
     - fast_rhigh -40 / 27 / 105 C
   * - rppd sheet, -Vt·dR/R/S
     - +32 / +41 / +54
     - -26 / -34 / -51
   * - NMOS current factor
     - +8 / +10 / +12
     - -7 / -9 / -13
   * - PMOS current factor
     - -1 / +1 / +3
     - 0 / -1 / -3
   * - NMOS threshold, (a/kN)·dVTn/S
     - +71 / +74 / +77
     - -73 / -77 / -82
   * - PMOS threshold, (b/kP)·d|VTp|/S
     - +34 / +36 / +42
     - -34 / -39 / -53
   * - Sum
     - +144 / +162 / +188
     - -140 / -160 / -201
   * - Divider sweep, schematic (``make budget``)
     - +140 / +157 / +181
     - -136 / -151 / -169
   * - Trip bench, extracted (run base below)
     - +139 / +156 / +180
     - -135 / -150 / -169

The sum holds to 6 % except at fast_rhigh, 105 C, where M1 is in triode and
the corner's own S (1.45) is well under its mean over the shift, so the
first-order sum overshoots by 32 mV. M1's threshold is the largest term,
because it enters with the weight a/(kN·S), about 1.7. The rppd sheet, M2's
threshold and M1's current factor follow. Every term grows when hot as S
falls, so the crossing drift is the change of the sum over temperature and
grows with the shift itself.

Ceilings
~~~~~~~~

The window of 0.78 to 1.02 V around a typical trip of 0.907 to 0.912 V
leaves each crossing a shift of about 100 mV once 3 sigma (10 to 12 mV) is
taken off, and both crossings together about 215 mV. The budget sums to 320
to 390 mV. Two bounds limit what sizing can take from it:

* S cannot pass about 3.3 at 27 C (architecture, Trip spread), so the rppd
  term stays above 32 mV at slow_rlow, 27 C and above 40 mV when hot.
* As S grows, the threshold terms tend to (a·dVTn/kN + b·d|VTp|/kP)/(a + b),
  which is 80 mV at slow_rlow, 27 C with the present stacks.

With S at 3.3 and the present stacks the slow_rlow shift at 27 C is still
about 140 mV. The lever left is the corner shift of each threshold over the
key device's flat gate, which is what the weight 1/kN measures. The same run
gives it for other stacks:

.. list-table:: ``make budget``, candidate stacks at tt, 27 C (weight = corner threshold shift x 0.9 V / flat gate)
   :header-rows: 1

   * - Device
     - W/L in all (devices)
     - VT (V)
     - Flat gate (V)
     - uA per square
     - dVT ss / ff (mV)
     - Weight ss / ff (mV)
   * - nmos
     - 0.5/17.5 (2), netlisted
     - 0.194
     - 0.459
     - 10.98
     - +43.0 / -42.1
     - 84.4 / -82.6
   * - nmos
     - 1/35 (4)
     - 0.198
     - 0.450
     - 10.16
     - +36.6 / -35.5
     - 73.2 / -71.0
   * - nmos
     - 2/70 (8)
     - 0.195
     - 0.441
     - 9.75
     - +33.1 / -31.9
     - 67.6 / -65.2
   * - nmos
     - 5/80 (8)
     - 0.180
     - 0.422
     - 9.59
     - +29.9 / -28.8
     - 63.8 / -61.4
   * - nmos
     - 0.15/5 (5)
     - 0.224
     - 0.552
     - 15.91
     - +82.6 / -81.0
     - 134.7 / -132.1
   * - nmos
     - 0.5/5 (10)
     - 0.288
     - 0.595
     - 13.23
     - +60.7 / -58.9
     - 91.8 / -89.0
   * - nmos
     - 0.15/1.3 (10)
     - 0.468
     - 0.942
     - 34.53
     - +84.3 / -84.9
     - 80.5 / -81.1
   * - pmos
     - 0.7/15 (2), netlisted
     - 0.326
     - 0.659
     - 4.90
     - +52.7 / -55.7
     - 72.0 / -76.1
   * - pmos
     - 1.4/30 (4)
     - 0.327
     - 0.667
     - 4.79
     - +51.0 / -52.6
     - 68.8 / -70.9
   * - pmos
     - 5/80 (8)
     - 0.329
     - 0.673
     - 4.55
     - +50.0 / -50.5
     - 66.8 / -67.6
   * - pmos
     - 0.15/4 (4)
     - 0.352
     - 0.620
     - 3.82
     - +66.9 / -83.6
     - 97.1 / -121.4
   * - pmos
     - 1/10 (10)
     - 0.339
     - 0.701
     - 5.52
     - +50.1 / -52.2
     - 64.4 / -67.1

In this kit a stack of short devices does raise the flat gate, but the
corner shift of their thresholds grows faster, so the higher gate voltage
costs weight instead of saving it (nmos 0.5/5 in ten devices: 91.8 mV against
84.4 mV). Ten 0.13 um devices would need a flat gate of 0.94 V, above the
trip, and 35 uA per square. Width is what pays: the kit's corners shift the
threshold of a narrow device more (the width terms of the corner sections),
and a 2 um wide M1 takes 20 % off its threshold term. Even a 5 um wide M1 and
M2 would leave the slow_rlow shift near 125 mV at 27 C with S at its
ceiling, so the crossing rows are out of reach of sizing in this topology.

The same figures bound the two open targets of the plan. The slope is
kN·(gm1/ID1)·(Vt - tap) + kP·(gm2/ID2)·tap - 1, and at 105 C the kit gives
kP·gm2/ID2 of 4.4 and kN·gm1/ID1 of 2.8 at the crossing (fast_rhigh above),
so even with the whole trip on the PMOS tap S could not pass 4.4 x 0.82 - 1 =
2.6 V/V at fast, 105 C, short of 3 V/V. With a tap of 0.3 to 0.37 V it stays
near 1.5 to 1.8 V/V there. M1 leaves saturation at fast, 105 C because its
overdrive grows by about 80 mV from 27 C while the tap stays put. A
saturated M1 there needs the tap about 60 mV higher, which puts the slow,
-40 C tap near 0.43 V (attempt 3 below).

Attempts against the crossing rows
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Three changes were aimed at the largest terms of the budget: a wider M1
(attempt 1), M1 and M2 wider still (attempt 2) and the trip carried more on
the PMOS tap (attempt 3). Each attempt has a record of its own in
doc/attempts ("Crossing rows, attempt 1: a wider M1", "Crossing rows,
attempt 2: M1 and M2 wider still" and "Crossing rows, attempt 3: the trip
carried more on the PMOS tap") with its netlist sizes, the commands and their
date, the figures before and after at every corner and what the budget
expected. The out_of_reach key of rise_trip and drift in the locked
okepor_crossings limits names these three records. Every figure below is
from the extracted core of the attempt, run on 2026-12-24.

.. list-table:: nominal trip at -40 / 27 / 105 C (V) and drift (mV), extracted, 2026-12-24
   :header-rows: 1

   * - Corner
     - Base
     - Attempt 1
     - Attempt 2 (kept)
     - Attempt 3
   * - typical
     - 0.9088 / 0.9120 / 0.9071, 4.86
     - 0.9024 / 0.9070 / 0.9044, 4.56
     - 0.8990 / 0.9022 / 0.8982, 4.06
     - 0.9107 / 0.9153 / 0.9076, 7.75
   * - slow
     - 0.9920 / 0.9962 / 0.9924, 4.25
     - 0.9761 / 0.9810 / 0.9782, 5.03
     - 0.9665 / 0.9695 / 0.9644, 5.07
     - 0.9776 / 0.9820 / 0.9754, 6.60
   * - fast
     - 0.8239 / 0.8265 / 0.8231, 3.40
     - 0.8286 / 0.8332 / 0.8319, 5.32
     - 0.8325 / 0.8368 / 0.8348, 4.72
     - 0.8440 / 0.8494 / 0.8411, 8.24
   * - slow_rlow
     - 1.0475 / 1.0681 / 1.0869, 39.4
     - 1.0292 / 1.0506 / 1.0703, 41.1
     - 1.0177 / 1.0373 / 1.0547, 36.9
     - 1.0296 / 1.0507 / 1.0658, 36.3
   * - fast_rhigh
     - 0.7736 / 0.7617 / 0.7384, 35.2
     - 0.7800 / 0.7700 / 0.7484, 31.6
     - 0.7855 / 0.7750 / 0.7525, 33.0
     - 0.7959 / 0.7865 / 0.7581, 37.7
   * - Spread of the crossings (mV)
     - 349
     - 322
     - 302
     - 308

The spread is the highest slow_rlow trip less the lowest fast_rhigh trip,
against about 215 mV that the window allows with 3 sigma. Each attempt's
"before" is the column to its left. Widening M1 and M2 took 47 mV off the
spread, somewhat more than the 35 mV that the 20 % and 4 % of the candidate
table give for the two threshold terms, and moved the locked slow and fast
trips 27 mV and 9 mV further inside the window. The crossing drift stays at
33 to 41 mV, because it is the change of the whole shift over temperature
and the shift fell by only about 14 %. Attempt 3 moved the tap as intended
but left the spread where it was, as the budget expected, and its typical
drift rose to 7.8 mV.

``make divider`` on the same netlists (2026-12-24) gives the plan's two open
targets:

.. list-table:: ``make divider``, schematic, slope and M1's VDS - VDsat at the crossing
   :header-rows: 1

   * - Design
     - Lowest slope (V/V)
     - M1 VDS - VDsat at fast, 105 C (mV)
     - Lowest tap, fast, 105 C (V)
     - Highest tap, slow, -40 C (V)
   * - Base (Dividers above)
     - 1.43
     - -46
     - 0.273
     - 0.380
   * - Attempt 2 (kept)
     - 1.47
     - -81
     - 0.271
     - 0.331
   * - Attempt 3
     - 1.75
     - +5
     - 0.359
     - 0.453

Attempt 2 is kept. It has the smallest spread and crossing drift, the
lowest typical drift, and the locked corners furthest inside the window, at
the cost of 180 um² of gate area. Its wider M1 leaves saturation earlier
(VDS - VDsat -2 mV at typical, 27 C and -81 mV at fast, 105 C). The slope,
which that margin was meant to protect, is no lower than the base's.
Attempt 3 shows that a tap about 90 mV higher brings M1 back into saturation
at every locked corner with the comparator still resolving at slow, -40 C
(tap 0.453 V at a trip of 0.967 V), but it doubles the typical drift.

Kept design
~~~~~~~~~~~

The kept netlists are those of attempt 2: M1 eight 2/8.75 um devices, M2 four
1.4/7.5 um devices, RH 2, R1 23, R2 24, R3 44, R4 37, R5 11 and R6 22 units.
``make devices`` characterises the new stacks (Transistors above) and the
layout script draws them (M1_STACK, M2_STACK), with a substrate tie at each
end of the M1 column. Every figure below is from the extracted core, run on
2026-12-24 with ``signoff sim`` on signoff/okepor.toml or
signoff/okepor_crossings.toml, the bench and corner as named, nominal unless
samples are given.

.. list-table:: kept design, extracted
   :header-rows: 1

   * - Row
     - Run
     - Figure
     - Limit
     - Status
   * - rise_trip, slow
     - trip, 30 samples, 27 C
     - 0.9649 to 0.9746 V (mean 0.9698 V, sigma 1.61 mV, 28 samples)
     - 0.78 to 1.02 V
     - met, two samples stopped (below)
   * - rise_trip, fast
     - trip, 30 samples, -40 C
     - 0.8284 to 0.8370 V (mean 0.8327 V, sigma 1.43 mV, 29 samples)
     - 0.78 to 1.02 V
     - met, one sample stopped (below)
   * - rise_trip, slow_rlow
     - trip, 30 samples, 105 C
     - 1.0494 to 1.0604 V (mean 1.0549 V, sigma 1.85 mV, 29 samples)
     - 0.78 to 1.02 V
     - missed, one sample stopped (below)
   * - rise_trip, fast_rhigh
     - trip, 30 samples, 105 C
     - 0.7482 to 0.7572 V (mean 0.7527 V, sigma 1.51 mV, 30 samples)
     - 0.78 to 1.02 V
     - missed
   * - drift
     - drift at the five corners
     - 4.06, 5.07 and 4.72 mV at typical, slow and fast, 36.9 and 33.0 mV at slow_rlow and fast_rhigh
     - 25 mV (10 mV at typical, stretch)
     - met at the locked corners, missed at the crossings
   * - hysteresis
     - hyst, crossings at -40 and 105 C
     - 47.5, 51.8 and 40.1 mV at typical, slow and fast, 48.4 to 48.5 mV at slow_rlow, 41.6 to 46.9 mV at fast_rhigh
     - 15 to 60 mV
     - met
   * - reset_held
     - held, crossings at -40 and 105 C
     - at most 5.3e-5 (fast and fast_rhigh)
     - 0.2
     - met
   * - release
     - release, crossings at -40 and 105 C
     - 3.73, 5.17 and 2.83 us at typical, slow and fast, at most 3.59 us at slow_rlow and 5.06 us at fast_rhigh
     - 10 us
     - met
   * - function
     - function, crossings at -40 and 105 C
     - 1 at slow, fast, slow_rlow and fast_rhigh, the typical run stopped (below)
     - 1
     - met but at typical, met at typical since (below)
   * - supply_current
     - idd, typical
     - 1.894 uA
     - 6 uA (2.5 uA stretch)
     - met, stretch met

``make budget`` on the kept netlists (2026-12-24) puts M1's threshold term at
59 to 63 mV and M2's at 28 to 39 mV at slow_rlow (71 to 77 and 34 to 42 mV
before), with the rppd term unchanged at 30 to 55 mV. Its sums are +123 /
+140 / +170 mV at slow_rlow and -118 / -137 / -174 mV at fast_rhigh (-40 /
27 / 105 C), against +120 / +137 / +158 and -115 / -129 / -147 mV from the
divider sweep. M1's corner threshold shift is 33 mV with 2 um wide devices,
against 43 mV with 0.5 um.

The sigma of the trip fell from about 3.1 mV to 1.4 to 1.9 mV with the larger
key devices. The release is slower than with the first stacks (1.86 us at
typical before), because M1's 140 um² of gate, about 1 pF, now hangs on g1
behind about 1.6 Mohm of gate divider, a time constant near 1.7 us by
estimate. The hysteresis rose by about 7 mV at typical and 8 mV at slow,
which leaves 8 mV under the 60 mV ceiling at slow.

Runs that stopped
   Each of the stops below was 'timestep too small' at node vdd as RESET_N
   switched, and each was rerun by hand from its own deck at a neighbouring
   temperature, where it finished. The slow run at 27 C lost samples 15 and
   21 (near 0.735 ms), which give 0.9717 and 0.9692 V at 28 C. The fast run
   at -40 C lost sample 7 (0.631 ms), which gives 0.8338 V at -39 C. The
   slow_rlow run at 105 C lost sample 6 (0.800 ms), which gives 1.0562 V at
   104 C. An earlier slow_rlow run on the layout without the second tie
   lost sample 24 instead, and its other values were not kept. The function
   run at typical stops at 1.487 ms as RESET_N asserts on the falling ramp,
   in signoff/okepor.toml and in signoff/okepor_layout.toml alike, and
   finishes with ok = 1 at 28 C and at a VDD of 1.21 V. These rows fail
   until the stops are mended.

   These runs used the benches' earlier 1 us step. At the present 80 ns
   step the trip samples above finish (Timestep too small at the release),
   and so does the function run at typical: ``signoff sim
   signoff/okepor_layout.toml function --corner typical --samples 0`` gives
   ok = 1 on the re-planned core (2026-12-25).

Not rerun for the kept design: the trip with mismatch at typical and at the
other temperatures of slow and fast (the 30-sample runs take about 50 s each
on the extracted core), and the comparator start-up bench, whose comparator
and schematic are unchanged.

``signoff run signoff/okepor_layout.toml`` on the kept layout passed DRC and
LVS, with an area of 21575 um² (20660 um² before) and 1803 fF of extracted
wiring capacitance. Its function row met at slow and fast and stopped at
typical as above (met at typical since), and its latch-up row stood open
with a 'tool:' reason until the bench moved to okepor.toml. ``make lu`` gave
lu_violations = 0.

Brown-out divider
-----------------

The brown-out threshold has a divider of its own, okepor_bdiv, built as
okepor_ndiv: an rhigh gate divider (RB, R8 and R9) biases the key device M3,
and M3 draws its current through the rppd load R7, so that the tap is
vb = VDD - R7·ID3. A second okepor_comp compares vp with vb. The brown-out
rising threshold VB is the supply at which::

    VB - R7·ID3(k3·VB) = vp(VB),    k3 = R9 / (RB + R8 + R9)

and the falling threshold is the same crossing with RB shorted by MB, which
raises k3 and ID3. Over temperature the threshold stays put when R7·ID3 rises
by as much as vp falls at the crossing, that is when
d(R7·ID3)/dT = -dvp/dT. vp falls with temperature there, because M2 sits
about 46 mV above its flat bias, so M3 must sit under its own flat bias with rppd,
where R7·ID3 rises with temperature. The crossing's tilt is tuned to zero at
each corner, as the reset trip's was, rather than each tap alone.

``make bdiv`` (design/bdiv.py sweep --crossed) sweeps VDD from 0 to 1.32 V
in 1 mV steps with okepor_ndiv, okepor_pdiv and okepor_bdiv as netlisted,
okepor_bdiv once with hyst tied high (MB off) and once tied low (RB
shorted), at typical, slow and fast and at both crossings, each at -40, 27
and 105 C. It prints the rising and falling crossings of vp and vb, the
reset divider's crossing and the margin of the falling brown-out crossing
over it, the slope of vp - vb against VDD, vb, VDS - VDsat of M3's upper
device (PSP's vdss) and okepor_bdiv's current at 1.2 V. --gate, --load, --rb
and --width multiply k3, R7, RB and M3's width, as divider.py's --kn and --kp
do. ``python3 design/bdiv.py ramp`` runs the whole okepor on a ramp of
1.32 V/ms from 0.6 V up to 1.16 V and back to 0.6 V (the first 0.6 V in
0.1 ms), with the kit's mismatch sections and one seed a run when --seeds is
given, and reads VDD at the edges of RESET_N and bod_n.
``python3 design/bdiv.py current`` holds the whole okepor at 1.2 V, typical,
27 C, and averages the supply current over the last 0.5 ms of a 1 ms hold.

Provisional design
~~~~~~~~~~~~~~~~~~

The first okepor_bdiv had M3 as eight 1/8.75 um devices, RB 2, R8 37 and R9
35 rhigh units of 0.5/40 um (k3 0.473) and R7 64 rppd units. A transient of
the schematic on a 1 ms ramp up and down put its rising and falling
thresholds at 0.989 / 0.954, 1.010 / 0.975 and 1.024 / 0.989 V at typical,
-40, 27 and 105 C, 1.060 / 1.021 to 1.094 / 1.057 V at slow and
0.919 / 0.887 to 0.956 / 0.923 V at fast. Its sweep (``python3
design/bdiv.py sweep --crossed`` on that netlist, 2026-12-25) shows the
same:

.. list-table:: provisional okepor_bdiv, DC sweep
   :header-rows: 1

   * - Corner
     - Rising at -40 / 27 / 105 C (V)
     - Falling (V)
     - Margin over the trip (mV)
     - Drift (mV)
   * - typical
     - 0.9824 / 1.0038 / 1.0191
     - 0.9621 / 0.9823 / 0.9967
     - 71 / 87 / 105
     - 36.7
   * - slow
     - 1.0510 / 1.0728 / 1.0883
     - 1.0304 / 1.0509 / 1.0655
     - 73 / 89 / 109
     - 37.3
   * - fast
     - 0.9133 / 0.9354 / 0.9520
     - 0.8936 / 0.9145 / 0.9304
     - 67 / 84 / 101
     - 38.7
   * - slow_rlow
     - 1.1173 / 1.1579 / 1.2003
     - 1.0947 / 1.1337 / 1.1745
     - 83 / 102 / 125
     - 82.9
   * - fast_rhigh
     - 0.8526 / 0.8575 / 0.8491
     - 0.8347 / 0.8387 / 0.8304
     - 58 / 72 / 85
     - 8.4

The threshold was about 30 mV too high at typical and rose by 37 to 39 mV
from -40 to 105 C at every locked corner. M3's gate sat at 0.474 V at the
typical crossing, 40 mV above the gate voltage of zero tilt (below), so
R7·ID3 rose too little with temperature. It drew 0.417 uA at 1.2 V, typical, 27 C, with 142 resistor
units in all.

Sizing
~~~~~~

Sweeps of the provisional netlist with --gate 0.92,0.95,0.98 and --load
1.0,1.2,1.4 showed that the tilt follows M3's gate voltage at the crossing,
k3·VB, and hardly k3 or R7 by themselves: it is zero near k3·VB = 0.434 V at
typical and grows by about 1.2 mV per mV of gate voltage above that. So k3
alone fixes the threshold at which the tilt is zero (VB near 0.434 V / k3),
and M3's width and R7 both move the threshold along a line of about 0.55 mV
of tilt per mV of threshold. k3 was therefore chosen for the window first,
and M3's width and R7 then set the threshold on it at zero tilt.

.. list-table:: typical, rising threshold at 27 C and tilt (105 C less -40 C), 2026-12-25
   :header-rows: 1

   * - Netlist and command
     - k3
     - Threshold (V)
     - Tilt (mV)
     - Current (uA)
   * - provisional, ``sweep --gate 0.92 --load 1.4``
     - 0.435
     - 0.9944
     - +0.3
     - 0.352
   * - provisional, ``sweep --gate 0.98 --load 1.4``
     - 0.463
     - 0.9435
     - -4.5
     - 0.354
   * - provisional, ``sweep --gate 0.95 --load 0.7 --width 2``
     - 0.449
     - 0.9607
     - +1.2
     - 0.579
   * - 80 um string with RB 80 um, M3 1.5 um, R7 54, ``sweep --width 1.1``
     - 0.444
     - 0.9743
     - +2.3
     - 0.497
   * - 80 um string with RB 80 um, M3 1.5 um, R7 54, ``sweep --load 1.1``
     - 0.444
     - 0.9756
     - +1.9
     - 0.463
   * - 80 um string with RB 80 um, M3 1.5 um, R7 54, ``sweep --load 1.2 --width 0.9``
     - 0.444
     - 0.9809
     - +3.7
     - 0.433

A zero tilt at the provisional width needs R7 near 90 units, while a 2 um
M3 needs about 45 units at 0.58 uA. The kept M3 of eight 1.5/8.75 um devices
with 58 units lies between, at 0.47 uA. At 1.2 V M3 is in triode and the
current is about VDD/R7 plus the gate string's, so a shorter R7 costs
current that a wider M3 cannot save.

The gate string was first sized in 0.5/80 um units, which halve its unit
count at the same 0.15 uA. One unit of 36 moves k3 by about 1.5 %, about 15 mV
of threshold at zero tilt, so the split was chosen for the window: R8 19 and
R9 16 give k3 near 0.445 and a typical threshold near 0.978 V. The hysteresis
is set by RB's share of the string's length, not its count. RB as a single
0.5/40 um unit (1.4 % of the string) gave only 11 mV, a 0.5/70 um unit (2.4 %)
18 to 21 mV in the sweep, and a whole 80 um unit 20.5 to 23.8 mV.

The drawn core takes the gate string in the 0.5/40 um units of the other gate
dividers, RB 2, R8 38 and R9 32 units. The 80 um bars stood 40 um over the
rest of the core and took its area from 29519 to 38834 um² (Failures), and
the one 70 um bar would have been the only unit of its length in the row.
The split is that of the whole 80 um units, so RB is 80 um of 2880 and every
threshold lies 2.8 to 3.0 mV over that of the 70 um RB.

The two ends of the plan bind the level. The slow corner's rising threshold
on the 1 ms ramp, with 3 sigma, must stay under 1.07 V, and the fast
corner's falling threshold must stay 30 mV above the reset trip, less
3 sigma of the margin, although the brown-out threshold spreads by about
139 mV from slow to fast at 27 C against 131 mV for the reset trip, and the 1 ms
ramp adds 6 to 8 mV of lag to each edge. R7 58, about two units under the
zero-tilt count, puts the threshold about 8 mV higher to balance the two, at
a tilt of +5 to +7 mV.

Kept design
~~~~~~~~~~~

The kept okepor_bdiv has M3 as eight 1.5/8.75 um devices, RB 2, R8 38 and R9
32 rhigh units of 0.5/40 um, and R7 58 rppd units of 0.5/100 um, with a dummy
at each end of both rows: 130 units and 4 dummies, against 138 and 4 before.
MB is as before.

.. list-table:: ``make bdiv``, kept okepor_bdiv, 2026-12-25
   :header-rows: 1

   * - Corner
     - Rising at -40 / 27 / 105 C (V)
     - Falling (V)
     - Hysteresis (mV)
     - Margin over the trip (mV)
     - Slope (V/V)
     - M3 VDS - VDsat (mV)
     - Drift (mV)
   * - typical
     - 0.9727 / 0.9809 / 0.9777
     - 0.9515 / 0.9585 / 0.9546
     - 21.2 / 22.4 / 23.1
     - 60.2 / 63.3 / 62.9
     - 3.20 / 2.53 / 1.92
     - 194 / 113 / 33
     - 8.2
   * - slow
     - 1.0420 / 1.0512 / 1.0491
     - 1.0204 / 1.0283 / 1.0253
     - 21.6 / 22.9 / 23.8
     - 63.3 / 66.8 / 68.3
     - 3.52 / 2.80 / 2.14
     - 252 / 161 / 75
     - 9.2
   * - fast
     - 0.9033 / 0.9116 / 0.9087
     - 0.8828 / 0.8899 / 0.8867
     - 20.5 / 21.6 / 21.9
     - 56.5 / 59.0 / 57.1
     - 2.88 / 2.26 / 1.68
     - 148 / 73 / -1
     - 8.3
   * - slow_rlow
     - 1.1042 / 1.1306 / 1.1530
     - 1.0806 / 1.1053 / 1.1264
     - 23.6 / 25.2 / 26.6
     - 69.0 / 73.6 / 77.0
     - 3.26 / 2.60 / 2.01
     - 250 / 167 / 91
     - 48.8
   * - fast_rhigh
     - 0.8464 / 0.8390 / 0.8133
     - 0.8277 / 0.8195 / 0.7942
     - 18.7 / 19.5 / 19.0
     - 51.3 / 52.8 / 49.1
     - 3.10 / 2.41 / 1.75
     - 149 / 67 / -17
     - 33.1

The drift is 8.2 to 9.2 mV at the locked corners, where the curvature over
temperature is now most of it. okepor_bdiv draws 0.469 uA at 1.2 V, typical,
27 C. M3's upper device is 1 mV into triode at the threshold at fast, 105 C,
as M1 is there, and the slope stays at 1.68.

Whole okepor on a ramp
~~~~~~~~~~~~~~~~~~~~~~

The runs below are of the whole okepor schematic through 10 ohm with 100 pF
at the pin, with the benches' solver options and 80 ns step, made on
2026-12-25. The mismatch figures are from 30 runs a row, seeds 1 to 30, each
in a folder of its own (``python3 design/bdiv.py ramp --corners
typical,slow,fast --temperatures=T --seeds 30``). The margin is bod_n's
falling edge less RESET_N's rising edge of the same run.
These runs were made with RB as one 0.5/70 um unit. The drawn RB puts every
threshold 2.8 to 3.0 mV higher and moves the margin by about as much (``make
bdiv``), and the figures of the drawn core are those of the datasheet.

.. list-table:: 1 ms ramp (1.32 V/ms) up to 1.16 V and down, 30 samples
   :header-rows: 1

   * - Corner
     - T (C)
     - Rising threshold, mean (V)
     - Sigma (mV)
     - Mean + 3 sigma (V)
     - Margin, mean (mV)
     - Sigma (mV)
     - Mean - 3 sigma (mV)
   * - typical
     - -40 / 27 / 105
     - 0.9776 / 0.9846 / 0.9806
     - 1.57 / 1.71 / 1.90
     - 0.9824 / 0.9897 / 0.9863
     - 45.1 / 49.0 / 48.8
     - 2.07 / 2.21 / 2.34
     - 38.9 / 42.4 / 41.8
   * - slow
     - -40 / 27 / 105
     - 1.0489 / 1.0559 / 1.0529
     - 1.59 / 1.72 / 1.89
     - 1.0537 / 1.0610 / 1.0585
     - 45.4 / 50.7 / 52.7
     - 2.10 / 2.24 / 2.35
     - 39.1 / 44.0 / 45.6
   * - fast
     - -40 / 27 / 105
     - 0.9067 / 0.9143 / 0.9106
     - 1.56 / 1.71 / 1.92
     - 0.9113 / 0.9194 / 0.9164
     - 44.0 / 46.8 / 44.8
     - 2.04 / 2.18 / 2.34
     - 37.8 / 40.2 / 37.8

The highest rising threshold is 1.0610 V at slow, 27 C, 8.9 mV under the
1.07 V limit, and the smallest margin 37.8 mV at fast, -40 and 105 C, 7.8 mV
over 30 mV. The means drift by 7.0, 7.0 and 7.6 mV at typical, slow and
fast.

On a 10 ms ramp (``python3 design/bdiv.py ramp --corners typical,slow,fast
--temperatures=-40,27,105 --rate 132``, nominal) the hysteresis is
20.7 / 21.6 / 22.4 mV at typical, 21.4 / 22.4 / 23.2 mV at slow and
19.7 / 20.7 / 21.2 mV at fast (-40 / 27 / 105 C), against 31 to 38 mV on the
1 ms ramp.

.. list-table:: crossings, 1 ms ramp, nominal (``python3 design/bdiv.py ramp --corners slow_rlow,fast_rhigh --temperatures=-40,27,105``)
   :header-rows: 1

   * - Corner
     - Rising threshold at -40 / 27 / 105 C (V)
     - Reset trip (V)
     - Margin (mV)
   * - slow_rlow
     - 1.1071 / 1.1323 / 1.1541
     - 1.0168 / 1.0364 / 1.0537
     - 56.9 / 62.0 / 65.6
   * - fast_rhigh
     - 0.8529 / 0.8443 / 0.8175
     - 0.7845 / 0.7740 / 0.7515
     - 33.4 / 35.9 / 32.2

At slow_rlow the rising threshold lies 37 to 84 mV over 1.07 V, inside the
rated range. It shifts by +123 to +175 mV against typical at the same
temperature, as the reset trip does (+120 to +158 mV), and to hold 1.07 V
there with 3 sigma and the ramp's lag it could shift by about 80 mV at most.
No sizing of okepor_bdiv that tracks the reset trip at the locked corners
closes this, so bod_rise stays unmet at slow_rlow.

Three recorded attempts (doc/attempts, bod_rise 1 to 3) tried to bring the
slow_rlow rising threshold under 1.07 V. slow_rlow and the fast corner differ
only in the transistors, so with about 50 mV of DC margin needed at fast and
1.057 V at slow_rlow, the threshold may spread by about 155 mV between them.
It spreads by 201 to 244 mV, more than the reset trip's 185 to 220 mV,
because vp and M3 both follow the MOS corners. Lowering the level (k3 0.449
to 0.488) moves slow_rlow by 1.3 mV per mV of fast margin: 1.1434 V at the
50 mV floor, and still 1.0611 V at -12 mV. Building half of R9 in rppd
lowers slow_rlow to 1.113 V, but moves the fast corner nearly as much and
leaves a fast margin of 38.7 mV. M3 in strong inversion (k3 0.76, 48
devices) cuts the spread to 55 to 130 mV but drifts by 170 to 306 mV. A
threshold that does not follow the MOS corners would have to sit between
about 1.034 and 1.057 V at every corner and temperature, which calls for a
corner-independent reference, not another divider. bod_rise at slow_rlow
stands in signoff/pending as out of reach.

The whole okepor draws 2.708 uA at 1.2 V, typical, 27 C, averaged over the
last 0.5 ms of a 1 ms hold with RESET_N and bod_n high (``python3
design/bdiv.py current``, 2026-12-25).

Failures
~~~~~~~~

Provisional threshold high and tilted
   The first okepor_bdiv put the rising threshold at 1.004 V at typical,
   27 C, rising 37 to 39 mV from -40 to 105 C. M3's gate sat at 0.474 V at
   the crossing, where R7·ID3 rose too little to follow vp. k3 0.446, M3 1.5
   um wide and R7 58 bring the drift to 8.0 to 9.0 mV. bod_drift and
   bod_rise guard it.

Hysteresis from RB's count
   With the gate string in 80 um units, RB as one 40 um unit gave 11 mV,
   since the hysteresis follows RB's share of the string's length. RB is
   80 um of the 2880 um string, 20.5 to 23.8 mV in the sweep. bod_hyst
   guards it.

Gate string over the core
   The gate string's 0.5/80 um bars stood 40 um over the rest of the drawn
   core and took its area from 29519 to 38834 um². The string is drawn in
   the 40 um units of the other gate dividers, with the same ratio. The
   area row of okepor_layout.toml guards it.

Timestep too small at the brown-out Schmitt trigger
   With a 0.5 us step, a typical, -40 C mismatch run stopped at node vdd as
   bod_n fell; with 80 ns and no chgtol, another (seed 7) stopped at vdd as
   bod_n rose. The brown-out Schmitt trigger's fold nodes hold under the
   default charge tolerance, as the reset path's do. The benches' options
   (80 ns, chgtol=1e-17) finish all 270 runs. bod_order and bod_rise guard it.

Brown-out threshold at slow_rlow
   The rising threshold is 1.107 to 1.154 V at slow_rlow, nominal, over the
   1.07 V of bod_rise, because the threshold follows the reset trip's corner
   shift. Not fixed. bod_rise in the crossings configuration shows it.

Brown-out benches
-----------------

Every bench loads reset_n, por and bod_n with 1 pF each. The brown-out rows
take their figures from these decks.

.. list-table::
   :header-rows: 1

   * - Row
     - Deck and figure
     - Stimulus
   * - bod_rise, bod_margin
     - trip.sp, bod_rise_v and bod_margin_mv
     - the trip bench's ramp, turned 10 us after bod_n rises and run down
       at the same rate until bod_n falls, so that the 30 samples of the
       rising trip give both
   * - bod_drift
     - drift.sp, bod_drift_mv
     - the drift bench's ramps at -40, 0, 27, 70 and 105 C, each run until
       bod_n has risen
   * - bod_hyst
     - bod_hyst.sp, width_mv
     - 1.32 V/ms to 0.88 V, then 0.132 V/ms, the slope of the 10 ms ramp,
       turned 100 us after bod_n rises
   * - bod_ripple
     - bod_ripple.sp, ok
     - the bod_hyst ramp with 5 mV of ripple in series, new every 10 us
       from seed 1 (benches/bod_ripple.py), turned 150 us after bod_n
       rises and ended 150 us after it falls
   * - bod_response
     - bod_response.sp, delay_us
     - the falling threshold from a 1.32 V/ms ramp down from vdd, then a
       ramp down at 13.2 mV/us
   * - bod_order
     - function.sp, order_ok
     - the function bench's 1 ms ramp to vdd and back
   * - supply_current_total
     - idd.sp, idd_ua
     - the idd bench at vdd, typical

The brownout bench also dips to the rising trip of its own first run plus
15 mV, under every brown-out falling threshold, where bod_n must fall and
rise once and RESET_N stay high, and its dip to 1.0 V, which lies under the
brown-out falling threshold at slow and over it at typical and fast, must
leave RESET_N high and give bod_n at most one edge each way.

Supply ramp of the trip bench
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the brown-out path in the core a trip run on the extracted netlist took
26.9 s at typical, against 11.4 s before: the netlist holds 371 resistor
units and 2909 wiring capacitors, and the 80 ns step bounds the run to about
13000 time points. Ideal resistors in their place took 19.3 s and no wiring
capacitors 20.9 s (scratch copies of the run, not kept). 450 samples a CI run
at that rate would take 25 minutes of the 30 on 8 cores.

The trip, drift and hyst benches therefore bring the supply to 0.7 V in 10 us
and ramp it at 1.32 V/ms from there. The 80 ns step is needed only where a
Schmitt trigger may start to regenerate (Timestep too small at the release),
every trip lies over 0.74 V, and the dividers and comparator settle within a
few us, as the model bench's lag runs from 0.7 V already assume. Against the
whole ramp from 0 V on the extracted core (scratch copies of the ``signoff
sim`` trip runs of 2026-12-25, nominal), the rising trip moved by at most
18 uV and the brown-out thresholds by at most 22 uV at typical, slow, fast,
slow_rlow and fast_rhigh, each at its own temperature. The hyst bench gave the
rising and falling trips of the hyst bench of the whole CI run on the same
core, before the taps were re-routed (Routing), to seven digits, and the
drift bench the same drift within 6 uV. The trip bench also turns 10 us
after bod_n rises rather than at a fixed top, which keeps its run short where
the brown-out threshold is low and still reaches it at slow_rlow, and the
drift bench ends each temperature's run once bod_n has risen (a stop in
ngspice holds for one run, so the deck sets it before each). The model
bench runs its block decks three at a time, each in a folder of its own, and
its whole-detector runs on the 1 ms ramp start from 0.7 V as its lag runs do.

Failures
~~~~~~~~

Operating point by transient fallback
   The first whole CI run with the turning ramp noted that the trip,
   bod_hyst and bod_ripple benches reached their operating point only by
   ngspice's transient fallback. The timer node since (and after) had a
   capacitor and a current source only, with no DC path. 1e12 ohm to ground
   gives it one. The whole CI run's notes guard it.

Whole CI run over 30 minutes
   The first whole CI run with the brown-out path took 2265 s, its model
   bench running 290 decks one after another after the trip samples. The
   block decks now run three at a time, the ramps start from 0.7 V, the
   drift bench stops each run at bod_n's rise, and the bod_hyst and
   bod_ripple runs are shorter. The CI time in the README guards it.

Two edges each way on the ripple bench
   The first bod_ripple with a turn gave two rises and two falls at every
   corner. Its timer counted only while bod_n was high, so after bod_n fell
   the ramp turned up again and crossed the threshold once more. The timer
   counts on once the turn has begun, in the trip and bod_hyst benches too.
   bod_ripple guards it.

Ripple one point short
   benches/bod_ripple.py counted its points by truncating the span over the
   interval, and a span of exactly 500 intervals gave 499. It rounds.
   tests/test_bod_ripple.py guards it.

Asserted output read as a failed measure
   function failed at slow with 'a measure failed', because RESET_N at
   -9.4e-8 V was taken for the -1 of a failed measure. A level fails only
   under -0.5. function and bod_order guard it.

Noise deck's operating point
   The model bench's noise deck, on the sparse solver, took 269 s of its
   13 minutes at typical in gmin and source stepping. Given the brown-out
   Schmitt trigger's asserted state as a first guess it takes 23 s and gives
   the same noise to seven digits. The model rows, which must finish inside
   the CI run, guard it.

Edges on a slow supply
----------------------

The edges bench (benches/edges.sp) counts RESET_N's crossings of VDD/2
while VDD rises from 0.6 to 1.32 V and while it falls back to 0.6 V. A
first pass at 1.32 V/ms finds both trips, as the trip bench does. A second
pass crosses each trip at 0.132 V/ms, the slope of the 10 ms ramp, from
40 mV short of the first pass's trip to 10 mV past it, and moves at
13.2 V/ms elsewhere. The first pass's trips lie 5.1 to 8.3 mV beyond the
slow ones, so each slow stretch begins at least 31 mV short of its trip,
and a run whose first edge comes less than 20 mV into the stretch fails. The rows
release_edges and assert_edges (exactly 1) are met at every corner of both
configurations at -40, 0, 27, 70 and 105 C (``signoff sim`` of the edges
bench in each configuration, 2026-12-25, nominal), and each run takes 40 to
55 s. With 12 mismatch samples at typical, slow and fast, 27 and 105 C,
every one of the 72 runs gives one edge each way (``signoff sim`` of a
scratch copy of the rows with samples = 12, 2026-12-25). CI runs the rows
nominal only.

A slow crossing leaves the comparator a few millivolts of overdrive, so any
charge that the switching nets couple into the megohm taps can flip it
back. ``make coupling`` (design/coupling.py on the netlist that signoff
extracts) sums the wiring capacitance from rst, bod, out, bout, reset_n,
por, bod_n and the Schmitt triggers' and the NOR's inner nodes into vp, vn,
vb, g1, g2, g3, rh and rb. On the present core the largest pairs are:

.. list-table:: Largest couplings into the taps, ``make coupling``, 2026-12-25
   :header-rows: 1

   * - From
     - Into
     - fF
   * - bod_n
     - g3
     - 0.118
   * - pm, the NOR's series node
     - rb
     - 0.107
   * - pm
     - g3
     - 0.101
   * - rst
     - vn
     - 0.096
   * - rst
     - vp
     - 0.081

Blocks at the crossings of the corners
--------------------------------------

``make crossings`` (design/crossings.py) runs each block's shortest bench
at ten pairings of transistor and resistor corner, at -40, 27 and 105 C,
on the schematics of the present design, nominal, with the [spice] options
of the bench configurations. The dividers get the divider sweep of ``make
divider``, the comparator its block deck at 0.75 V (design/comparator.sp,
okepor_comp alone with the Schmitt trigger as its load), the Schmitt
trigger the triangle of ``make schmitt`` at 0.6, 0.9 and 1.08 V, and the
whole detector the trip bench. ss with bcs and ff with wcs are the
slow_rlow and fast_rhigh corners of okepor_crossings, and ss with wcs and
ff with bcs are those of the locked slow and fast corners. The other six
pairings are in no configuration. All 160 runs of the run of 2026-12-24
finished and measured.

.. list-table:: ``make crossings``, 2026-12-24, schematic, nominal, at -40 / 27 / 105 C
   :header-rows: 1

   * - Pairing
     - Trip (V)
     - Drift (mV)
     - Crossing of the taps (V)
     - Slope (V/V)
     - M1 VDS - VDsat (mV)
     - Comparator swing
     - Rows missed
   * - ss, bcs (slow_rlow)
     - 1.0168 / 1.0364 / 1.0537
     - 37.0
     - 1.0116 / 1.0318 / 1.0494
     - 3.38 / 2.66 / 1.92
     - 98 / 29 / -34
     - 0.975 / 0.949 / 0.909
     - rise_trip at 27 and 105 C, drift
   * - ff, wcs (fast_rhigh)
     - 0.7844 / 0.7739 / 0.7514
     - 33.0
     - 0.7764 / 0.7667 / 0.7452
     - 3.22 / 2.33 / 1.51
     - 42 / -26 / -88
     - 0.975 / 0.949 / 0.867
     - rise_trip at 27 and 105 C (the sweep at -40 C too), drift
   * - ss, wcs (slow)
     - 0.9653 / 0.9683 / 0.9633
     - 5.1
     - 0.9571 / 0.9615 / 0.9569
     - 3.65 / 2.86 / 2.02
     - 101 / 27 / -42
     - 0.976 / 0.951 / 0.909
     - none
   * - ff, bcs (fast)
     - 0.8316 / 0.8359 / 0.8339
     - 4.3
     - 0.8263 / 0.8309 / 0.8296
     - 3.00 / 2.20 / 1.47
     - 40 / -23 / -81
     - 0.973 / 0.947 / 0.880
     - none
   * - ss, typ
     - 0.9888 / 0.9994 / 1.0044
     - 15.6
     - 0.9821 / 0.9936 / 0.9991
     - 3.52 / 2.76 / 1.98
     - 99 / 28 / -38
     - 0.975 / 0.950 / 0.909
     - none
   * - ff, typ
     - 0.8059 / 0.8022 / 0.7889
     - 17.0
     - 0.7993 / 0.7960 / 0.7836
     - 3.11 / 2.27 / 1.49
     - 41 / -24 / -85
     - 0.974 / 0.948 / 0.874
     - none
   * - tt, wcs
     - 0.8754 / 0.8715 / 0.8578
     - 17.6
     - 0.8673 / 0.8645 / 0.8514
     - 3.44 / 2.62 / 1.76
     - 67 / -3 / -69
     - 0.975 / 0.951 / 0.895
     - none
   * - tt, bcs
     - 0.9248 / 0.9367 / 0.9443
     - 19.5
     - 0.9196 / 0.9318 / 0.9399
     - 3.20 / 2.46 / 1.69
     - 64 / -1 / -61
     - 0.974 / 0.948 / 0.900
     - none
   * - sf, typ
     - 0.9142 / 0.9169 / 0.9081
     - 8.8
     - 0.9075 / 0.9111 / 0.9028
     - 3.31 / 2.60 / 1.94
     - 145 / 68 / -8
     - 0.975 / 0.949 / 0.904
     - none
   * - fs, typ
     - 0.8785 / 0.8859 / 0.8902
     - 11.8
     - 0.8717 / 0.8796 / 0.8848
     - 3.18 / 2.07 / 1.43
     - -6 / -60 / -108
     - 0.975 / 0.950 / 0.887
     - none

The rows are missed at the two pairings of okepor_crossings alone, and
they stand in signoff/pending under that configuration. There the
schematic trips lie about 1 mV under the extracted nominal trips of the
kept design (Attempts against the crossing rows). ``make crossings`` exits
with status 1 because 13 of its 200 lines miss a row, all of them at these
two pairings. No pairing outside both
configurations misses rise_trip, drift or comparator_startup. The nearest
to the window are ss, typ at 105 C, 15.6 mV under its top, and ff, typ at
105 C, 8.9 mV over its floor. These pairings were run without mismatch.
The trip sigma of 1.3 to 1.8 mV in the sample sets above puts 3 sigma at
about 5 mV, inside both margins. The drift outside the two crossings is at
most 19.5 mV (tt, bcs), against 25 mV.

M1 leaves saturation at 105 C at every pairing, at 27 C at every pairing
with ff or tt transistors, and at fs at every temperature. It is worst at fs, 105 C
(-108 mV), beyond the -81 mV at ff, bcs that stands in signoff/pending for
fast, 105 C. fs also has the lowest slope, 1.43 V/V at 105 C against
1.47 V/V at ff, bcs. Neither costs a row, since the trip and drift stay
inside their limits there.

The comparator resolves everywhere, with a swing of at least 0.867
(ff, wcs, 105 C) against 0.8. The Schmitt trigger works in all 90 runs.
RESET_N is 0.000 V asserted and at VDD released, it switches once on each
edge, its edges take 14 to 39 ns at 0.9 V, and its thresholds stay at
0.509 to 0.644 of VDD (rising) and 0.215 to 0.381 of VDD (falling).

Layout of the core
------------------

The core is 150.8 x 103.1 um (15546 um²). Its height is set by R3 and R6,
whose 100 um rppd bars cannot be shortened or bent, so these two rows stand
at the left and right edges over the full height. Everything else fits
between them in two tiers, and the rows of resistor bars fill most of the
width.

.. list-table:: Floorplan, left to right
   :header-rows: 1

   * - Part
     - Place
   * - R3
     - 46 rppd bars at the left edge, vn end next to M1
   * - RH, R1, R2
     - one row of 51 rhigh bars in the upper tier, left of the lanes
   * - R4, R5
     - one row of 50 rhigh bars in the upper tier, right of the lanes,
       mirrored
   * - M1 (xm1a to xm1h) and xmh
     - lower tier under the RH/R1/R2 row, beside R3
   * - RT
     - 29 rhigh bars in the lower tier, beside the M1 column
   * - input pair
     - lower tier under the R4/R5 row, ABBA with a dummy at each end
   * - NMOS loads and PMOS mirror
     - one column beside the input pair
   * - Schmitt trigger, buffer and M2 (xm2a to xm2d)
     - one column, M2 on top, under the right end of the R4/R5 row
   * - R6
     - 24 rppd bars at the right edge, vp end next to the Schmitt column
   * - pins vdd, vss, reset_n
     - Metal2 at the bottom edge, under the Schmitt column

In the first drawing the Schmitt and buffer column stood beside the M2
column and pushed the R6 row out to 193.5 um, while the space above the
transistor columns stayed empty. 5301 um² lay over 1 um from any shape,
4531 um² of it in one void, and a channel of 13 Metal1 buses ran along the
whole bottom edge. In the re-planned core the transistor columns and RT
take that space under the gate dividers, and 1320 um² lies over 1 um from
any shape, the largest void being 587 um² above RT and the input pair.

Routing
~~~~~~~

The gate dividers keep their interleaving and their mirror image about the
lanes between them. Only their top taps (g1, the R2 end and g2) use the
three lanes. Their bottom taps drop straight onto a band of four Metal1
tracks under the rows, which carries vss, vdd, rh, g1 and g2 (rh and g2
share a track). The transistor columns reach the band from below, so g1,
g2 and rh never go down to the bottom edge.

A channel of nine Metal1 tracks runs along the bottom and carries the nets
between the columns and the rppd rows. A track holds several nets wherever
their buses leave 0.5 um between them. The taps take the lowest tracks, vn
and vb sharing the first and vp the second, with vss, rst and vdd above
them, and only these pass under R7, R3 and R6, so the rows stand on five
tracks. vss lies between the taps and every switching bus, and rst runs
between vss and vdd, clear of the taps and of the rppd rows' heads. A net
that is neither a tap nor a supply never takes a tap's track or the one
next to it. ``make layout`` stops when a bus under an rppd row would need a
higher track, when a switching bus would run along a tap's without a supply
bus between them (Magic couples facing edges up to 8 um apart, so a free
track alone is no screen), when the columns would reach the band, or when
two Metal2 drops of different nets come within 0.55 um of each other along
a common height.
With rst given the track right over the taps in a scratch copy of the
script (leading nets vn, vb, vp, rst, vss, vdd), ``make layout`` stopped
with "bus rst runs beside tap vn from x = 169.82 to 215.46 without a rail
between them" (2026-12-25).

Inside the columns the joints of the M1 and M2 stacks and the Schmitt
trigger's nodes pm and nm are joined on Metal1 beside the devices instead
of by Metal2 tracks, which made the M1 column 4.8 um narrower. The gates of
each stack are joined by a Metal2 spine over their contacts that rises to
the band. The load column's net mirror keeps a track of its own and never
leaves the column, and the load column's vss and vdd tracks also rise to the
band, which ties the band's supplies to the channel's. A column can fix the
order of its first tracks. In the M3 column vb's track runs between vss and
vdd, and in the Schmitt column vp's does, away from out, so that no
switching net's track runs beside a tap's. The M1 column gives vss, vn, vdd
and rst in the order of first use.

Rows of rppd bars are 0.5 um from their neighbours, which clears EXTB.b and
EXTB.c between the rppd and rhigh rows.

Figures
~~~~~~~

``signoff run signoff/okepor_layout.toml -j 2`` of 2026-12-24 (after ``make
layout layout-png``) took 74 s, with DRC 12 s and the function row 68 s at
three corners.

.. list-table:: Re-planned core, signoff run of 2026-12-24
   :header-rows: 1

   * - Check
     - Result
     - First drawing
   * - DRC, the kit's deck
     - no violation
     - no violation
   * - LVS
     - every device and the 3 ports match
     - every device and the 3 ports match
   * - Area, bounding box of okepor
     - 15546 um² (150.8 x 103.1 um)
     - 21575 um² (193.5 x 111.5 um)
   * - Wiring capacitance, extracted
     - 1687 fF
     - 1803 fF
   * - Function on the extracted core
     - 1 at typical, slow and fast
     - 1 at typical, slow and fast
   * - LU.b, ``make lu``
     - 0 violations
     - 0 violations

The area row of signoff/okepor_layout.toml is held at 16300 um², the
re-planned area plus 5 % rounded down.

On the re-planned core with the decoupled supply, ``signoff run
signoff/okepor.toml --only spec,lock`` of 2026-12-25 gives a trip sigma of
the 30 samples at 27 C of 1.85, 1.89 and 1.79 mV at typical, slow and fast,
against 1.55, 1.60 and 1.50 mV on the first drawing. The extracted netlist of
the new core lists its devices in another order, which can hand other
draws of the fixed seeds to each device (not checked device by device). The
change lies inside the uncertainty of a
sigma taken from 30 samples (about ±26 % at 95 %), and the schematic's sigma
with the same seeds stayed at 1.41 to 1.61 mV.

``signoff run signoff/okepor.toml -j 2`` of 2026-12-24 on the re-planned
core (43 minutes, before the benches gained the decoupled supply) met every
row as before except model_ramp_10us, which
stays open with 8.93 mV at typical and 9.61 mV at fast (1.01 mV at slow). The
rising trip was 0.8271 to 0.9749 V (mean and 3 sigma over the corners and
temperatures), the drift 4.07, 5.09 and 4.73 mV at typical, slow and fast,
the hysteresis 39.8 to 51.5 mV, the release 5.10 us at most and the supply
current 1.894 uA. Its faults check caught all three planted faults of
okepor.toml at that time. The latch-up row then still stood open in
okepor_layout.toml with its 'tool:' reason (Own layout checks).

Failures during the re-plan
~~~~~~~~~~~~~~~~~~~~~~~~~~~

Metal1 area at the gate spines
   The first re-planned core had 12 M1.d errors (for example at 48.875,
   13.31), one at each gate contact of the M1 and M2 stacks. There the
   contact's 0.26 um pad and the via's 0.29 um pad hold only 0.084 um² of
   Metal1 against the 0.09 um² of M1.d. Each spine contact now has a pad of
   0.5 x 0.29 um.

LVS and ``make lu`` passed at the first run of the re-planned core. The
three planted faults were regenerated against the new script. Applied to
copies, the rewired pair finger (then centroid_finger, now
pair_finger_rewired) failed LVS, and hysteresis_switch and r3_rhigh passed
DRC and LVS.

Failures of the first drawing
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Resistor bars 1 um apart
   The first rows placed their bars at a 1 um pitch, which left gaps of 0.14
   to 0.3 um between the bars' pSD, EXTBlock and SalBlock. The deck reported
   569 pSD.b, 1316 EXTB.b, 376 EXTB.c and 188 Sal.b errors. At a 0.86 um
   pitch the three layers of neighbouring bars touch and merge, and every
   row is clean.

Stacked input-pair PMOS
   The 10/2 um pair devices, rotated and stacked with 0.3 um of margin, left
   0.24 um between their pSD regions (pSD.b, five errors). The margin is now
   0.35 um on each side.

Well ties of the input pair
   One ntap1 at the top of the pair's NWell left the lower dummy more than
   20 um from a well tie (LU.a). The pair's NWell now has an ntap1 at each
   end.

Substrate ties beside vss drops
   Two of the first channel's ptap1 risers landed 0.15 um from the Metal1 pad
   of a vss drop (M1.b). The ties moved along until they were 0.8 um from
   every vss drop. The re-planned core has no ties along the channel, because
   every NMOS group carries its own.

Bus with a single drop
   With the hysteresis switch's gate moved to reset_n, the rst bus had one
   drop only, and its Metal1 (a via pad and a stub) fell under the 0.09 um2
   of M1.d. Every bus is now drawn at least 0.6 um long.

Ideal elements in the schematic
   LVS refused okepor.spice while it held the cparasitic wire loads, which no
   layout can draw. They were removed, because the extracted netlist carries
   the wiring capacitance (1686 fF in all).

Dummies in both views
   The rows' end bars and the pair's end devices must be in the netlists as
   well as in the GDS. The rppd rows and the pair gained xrd_3, xrd_4, xmpd1
   and xmpd2 with shorted terminals. ``signoff sim signoff/okepor.toml function
   --corner typical --samples 0`` gave the same figures before and after.

Unit counts and the hysteresis gate
   In a scratch copy (not kept) every unit count was moved by one, so that
   each string ended at the other edge of its row (RH 3, R1 22, R2 25, R3 37,
   R4 36, R5 10, R6 24, RT 28), with netlists to match. DRC and LVS passed and
   ``make lu`` gave 0. With the hysteresis gate moved to reset_n in the script
   alone, LVS failed on the nets rst and out. With the same change in
   okepor.spice as well, DRC and LVS passed.

Tie of the tall M1 stack
   With M1 as eight 2/8.75 um devices the NMOS column is about 27 um tall,
   and its one ptap1 sat at the bottom. The kit's deck reported two LU.b
   errors on the upper devices, and ``make lu`` three N+ areas up to 6.8 um
   beyond the 20 um. A second ptap1 at the top of the column clears both.

LU.b as a bench
   In okepor_layout.toml (kind analog) signoff ran the ``lu`` command bench
   at every corner although it says no_corners, and dropped its figure
   because the command reads no $SIGNOFF_NETLIST. The bench and its row now
   stand in okepor.toml (kind models) with no cell, where the figure is
   judged (Own layout checks).

Area row alone
   With the area as its only row, the configuration's spec check failed
   because no binding row was measured by a bench. The function bench now
   runs on the extracted core at the three corners and gives 1 at each.

Brown-out half
~~~~~~~~~~~~~~

The brown-out path takes the left half of the core as a mirror of the reset
path's drawing. R7 stands beside R3 at the bar pitch, mirrored so that their
vdd ends face each other, the brown-out gate divider runs over M3 with R9
spread evenly among RB and R8, the second input pair is drawn A B B A with a
dummy at each end, and the second Schmitt trigger stands on its pair. The
NOR stands on M3 and shares xmb's NWell, and the por inverter joins the reset
Schmitt trigger's column. Pins vdd, vss, reset_n and por are at the bottom
edge under the reset Schmitt trigger, and bod_n under the NOR. vp runs about
200 um to the second pair, 67 fF of wiring against a divider of about
1 Mohm, a time constant far under the ramps.

Two NMOS gate dividers
   The matching check named the gate dividers by their key device's type
   and stopped on the brown-out divider, whose M3 is NMOS like M1. They are
   named by the key device's drain net (vn, vp, vb).
   tests/test_matching_check.py guards it.

Two pairs on one net
   The matching check took both pairs' fingers for one pair, since both
   share vp. Each vp finger belongs to the nearest pair, and the other
   pair's fingers are no dummies. The bod_pair rows guard it.

rst beside vp
   Crossing a trip at 0.132 V/ms, RESET_N was released, asserted and
   released again, or asserted twice, at 8 of the 15 locked points and at
   slow_rlow and fast_rhigh. rst's channel bus ran beside vp's, 15.2 fF into
   a 1 Mohm tap, and kicked the comparator back. The taps now lie under vss.
   release_edges and assert_edges guard it.

Core off the origin
   The LEF writer refused the core, whose lower left corner lay at
   (0.65, 0) um once the brown-out half was drawn. The script moves the
   core to the origin. The lef check guards it.

Picture of the core
~~~~~~~~~~~~~~~~~~~

``make layout-png`` renders build/png/okepor_layout.png from the GDS with
layout/okepor_png.py, and ``make layout-doc`` copies it to
doc/okepor_layout.png, which is committed. The rebuilt check of
signoff/okepor_layout.toml compares the two, and ``make signoff`` renders
the picture before it runs signoff. The script fixes the line width,
oversampling and resolution of the image and draws no text, and KLayout
runs without a configuration file (``-zz``). Two renders in this checkout
and one in a fresh clone with an empty HOME gave the same bytes
(2026-12-24).

Views for integration
---------------------

The macro is delivered with two views besides the schematic and the GDS: a
LEF abstract for placement and routing and a SystemVerilog model for the
chip's digital simulation. The kit's antenna deck was run once on the drawn
core as well.

LEF abstract
~~~~~~~~~~~~

layout/okepor_lef.py reads build/gds/okepor.gds with klayout.db and writes
build/lef/okepor.lef (``make lef``), and lef/okepor.lef is the committed
copy, whose first line names the script. The macro is CLASS BLOCK with its
origin at the core's lower left corner and SIZE from the bounding box of
okepor (150.84 by 103.06 um). A pin is a label on a metal's pin layer
(Metal2 pin, 10/2, for all three), and its shape is the pin-layer shape
under the label, which must lie on the drawn metal of the same layer. vdd
is USE POWER, vss USE GROUND and reset_n an OUTPUT. Every metal that holds
a shape gets an obstruction over the whole core less the pins, which is
Metal1 and Metal2 here. The script stops with an error on a missing or
unreadable GDS, a missing top cell, a core whose lower left corner is not at
the origin, a pin label that is missing or unknown, a label with no pin
shape under it, and a pin shape off the drawn metal. Its tests write small
GDS files with known pins.

.. list-table:: Pins of lef/okepor.lef (``make lef``, 2026-12-25)
   :header-rows: 1

   * - Pin
     - Layer
     - Rectangle (um)
   * - vdd
     - Metal2
     - 118.74, 0 to 119.04, 0.3
   * - vss
     - Metal2
     - 118.14, 0 to 118.44, 0.3
   * - reset_n
     - Metal2
     - 119.34, 0 to 119.64, 0.3

``signoff run signoff/okepor_layout.toml`` of 2026-12-25, with the abstract
listed under the lef key, passed every check. Its lef check found the size
150.84 by 103.06 um, 3 pins on their own nets and no piece of metal outside
a PIN or OBS, and its rebuilt check found lef/okepor.lef equal to the one
just built. The abstract carries no antenna figures, and routing on Metal3
and above may cross the core (datasheet, Integration).

Behavioural model
~~~~~~~~~~~~~~~~~

model/okepor.sv is four continuous assignments. The comparator output is
vdd - vss against the rising trip, or against the falling trip once reset
is released. It feeds reset_n through an inertial delay of RELEASE_DELAY on
the rising edge and none on the falling edge, so a supply that falls back
under the rising trip before the delay has passed cancels the release.
Under FLOOR, and for a supply of NaN, reset_n is X. The released state is
read with ``===``, so a supply that is already up at time zero gives reset_n
low for the delay and not X. The model sets its own time unit, so the order
of the chip's timescale directives does not change its delay.

model/okepor_tb.sv runs three cases side by side: the model with no
parameter given, against figures typed in the testbench; the model at the
highest trip, least hysteresis and longest delay of its ranges (0.9749 V,
39.82 mV, 5.10 us); and a supply held at 1.2 V from time zero. The first
two run ramps from 0 to 1.32 V in 1 ms, 100 us and 10 us and back down, a
dip to 0.65 V, a dip half-way between the two trips, a supply held 30 mV
under the rising trip for 1 ms, a spike 10 mV over the trip that lasts far
less than the delay, and a supply under the floor. The supply moves in
steps of 1 mV, and every change of the supply or of reset_n is followed
1 ps later by a check for X or Z above the floor and for X under it. On each ramp the release must come exactly one delay after the step
that reaches the trip, with one edge only, and the assertion on the way
down at the first step under the falling trip. ``make sv`` of 2026-12-25
gave okepor_tb: PASS, 35973 checks, in 0.2 s under Icarus Verilog 13.0
(/usr/local/bin) and under Debian's 12.0 (/usr/bin) alike.

In a scratch copy each of these changes to the model failed ``make sv``
(2026-12-25): the hysteresis added instead of taken away (16 checks
failed), the delay doubled or removed, the rise and fall delays exchanged,
the two trips exchanged, a release that a fall does not cancel, the floor
doubled, 0 in place of X under the floor, X in place of low while the first
delay runs, and the rising trip moved by 0.1 mV (caught only at the falling
level, because the supply's steps are 1 mV). The planted fault
tests/faults/model_hysteresis_sign.patch is the first of these. Applied to
a copy by hand it failed 16 of 36033 checks and printed okepor_tb: FAIL,
and the copy without it passed (2026-12-25). signoff's faults check was
not run with it.

Icarus and real-valued ports
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Small cases compiled with ``iverilog -g2012 -Wall`` on this machine
(2026-12-25) behaved the same under Icarus 13.0 and 12.0:

- ``input real``, ``input var real`` and ``input wire real`` ports all
  compile, a real variable or a ``wire real`` can drive them, and a
  continuous assignment of a real expression drives a logic output.
- An unconnected real input reads 0.0, with only a warning about a dangling
  port, and never changes, so the model sees 0 V and drives X.
- A 4-state vector on a real port is converted without any warning, with X
  and Z bits read as 0 (4'bx01x arrives as 2.0). A supply driven from a
  logic net would look valid to the model.
- ``always @(vdd)`` and ``always @*`` do not run at time zero, while
  continuous assignments and ``always_comb`` do. The model uses continuous
  assignments.
- A comparison with NaN is false.
- Rise and fall delays on a continuous assignment are inertial, and a time
  literal (``1us``) scales a real parameter in a delay.

Icarus 12.0 refused an assignment pattern to an unpacked array of reals
('sorry: Assignment to an entire array or to an array slice is not yet
supported'), which 13.0 accepted, so the testbench calls one task for each
ramp time instead.

Antenna and density
~~~~~~~~~~~~~~~~~~~

signoff's drc check runs the kit's main deck and leaves out antennas and,
for a cell without density = true, the density rules. ``make antenna`` runs
the kit's antenna deck through its run_drc.py with --antenna_only on one
thread (--mp=1 --density_thr=1), with the rule values of the kit's
technology file. The run of 2026-12-25 took 2.5 s and evaluated Ant.a to
Ant.i (31 categories, with Ant.b to Ant.f on each metal and via) with no
violation. Every net that reaches a pin also reaches diffusion (vdd the PMOS
sources and ntap1, vss the NMOS sources and ptap1, reset_n the buffer's
drains), so the chip's wiring onto the pins is judged against the ratios
with a diode. The chip-level antenna check still has to be run on the
routed chip.

``make density`` runs the kit's density deck the same way (2026-12-25,
2.3 s). The core alone fails every chip-wide minimum (M1.j to M5.j, TM1.c,
TM2.c, AFil.g and GFil.g), because it holds no fill.

.. list-table:: Densities of the core alone, ``make density`` of 2026-12-25
   :header-rows: 1

   * - Layer
     - Density
     - Kit's range
   * - Activ
     - 3.34 %
     - 35 to 55 %
   * - GatPoly
     - 3.92 %
     - at least 15 %
   * - Metal1
     - 2.32 %
     - 35 to 60 %
   * - Metal2
     - 3.31 %
     - 35 to 60 %
   * - Metal3 to Metal5
     - 0 %
     - 35 to 60 %
   * - TopMetal1, TopMetal2
     - 0 %
     - 25 to 70 %

These rules bind the finished chip after fill, whose windows (800 um in
the deck) are larger than the core, so the figures above are no verdict on
the macro. Fill added over the core by the chip's flow couples to the
divider nodes, which was not simulated.

Failures met
   The testbench's first check that reset_n stays low under the rising trip
   also fired on the way back up from a dip between the two trips, where
   reset_n is rightly high. It now applies only when the ramp starts with
   reset_n low or X. The first testbench also passed a model that drives X
   for the first delay when the supply is already up at time zero, and one
   whose release a fall does not cancel, because no case exercised either.
   The supply up at time zero and the short spike were added for them.

Own layout checks
-----------------

Two kit rules, LU.b and the wide-line spacing, are measured by scripts of
the project's own as well as by the kit's deck, and the drawn matching of the
input pair, which LVS cannot see, is read from the GDS. Each script reads
build/gds/okepor.gds with klayout.db, prints its figures as "name = number"
and stops with an error on a missing or unreadable GDS or a missing top cell.
They run as command benches with no cell in signoff/okepor.toml, each row at
the typical corner alone, because no corner changes the GDS. ``make lu``,
``make wide`` and ``make matching`` run them outside signoff.

LU.b
~~~~

layout/lu_check.py requires every point of N+ active outside NWell to lie
within 20 um of a substrate tie. It prints the number of N+ areas that do not
(lu_violations), the largest of them and its distance beyond the 20 um. The
kit's deck flags an N+ active only when no part of it lies within 20 um of a
tie, so a long active with a tie at one end passes there and fails here.

Wide-line spacing
~~~~~~~~~~~~~~~~~

layout/wide_spacing.py measures the rules below on the drawing layers of
the kit's layer map. The thresholds are the values that the kit's KLayout
deck reads, and a unit test compares the script's with the kit's.

.. list-table:: Wide-line spacing rules
   :header-rows: 1

   * - Rule
     - Layers
     - Line wider than (um)
     - Run over (um)
     - Space (um)
   * - M1.e
     - Metal1
     - 0.3
     - 1.0
     - 0.22
   * - M1.f
     - Metal1
     - 10
     - 10
     - 0.6
   * - Mn.e
     - Metal2 to Metal5
     - 0.39
     - 1.0
     - 0.24
   * - Mn.f
     - Metal2 to Metal5
     - 10
     - 10
     - 0.6
   * - TM2.bR
     - TopMetal2, outside IND
     - 5
     - 50
     - 5

"Wider than" and "run over" are read as the kit's deck reads them. The wide
part of a layer is what survives an opening by half the width, so a line of
exactly the width is not wide, and one grid step (1 nm) over a run already
counts. A space equal to the rule passes. The reading differs from the deck's
in one place. The deck measures the run edge by edge, so a neighbour with a
jog in it counts as two short runs. The script first merges the stretches of
short space that touch along a line and takes the length of the merged
stretch as the run. A neighbour 1.6 um long at 0.20 um and then 0.21 um
from a wide Metal1 line is therefore one violation here. The kit's deck, run
alone on that case, reports nothing, and it reports M1.e for the same
neighbour drawn straight at 0.20 um (2026-12-24). As in
the deck, a gap inside one merged shape is a notch and is left to the plain
space rules. The script prints wide_violations, a count for each metal, the
number of wide shapes on each metal, and the largest shortfall against the
rule, with every violation's place on stderr.

Drawn matching
~~~~~~~~~~~~~~

layout/matching_check.py reads the placed cells of okepor and takes as a
device every cell that holds GatPoly over Activ (a MOS, PMOS when the gate
lies in pSD) or a PolyRes body (a resistor, rhigh when the body lies in nSD).
The nets come from the drawn wiring, flattened (GatPoly, Cont, Metal1, Via1
and Metal2 with the Metal2 labels vdd, vss, reset_n, vn, vp, out and rst).
The gate of each MOS is probed at the centre of its channel, and each bar at
its two GatPoly heads. Positions are the centres of the channels and of the
bar bodies, and rotations are those of the instances. Nothing is taken from
the layout script.

.. list-table:: Figures of the matching check
   :header-rows: 1

   * - Figure
     - Definition
   * - pair_centroid_um
     - distance between the mean position of the fingers whose gate is on
       vp and that of the fingers on vn
   * - pair_dummies
     - 1 when the nearest device beyond each end of the pair's row has the
       fingers' kind and gate size, lies within 1.5 finger pitches, and so is
       a dummy (its gate is on neither input)
   * - pair_rotation
     - 1 when every finger and dummy of the row has one rotation and mirror
   * - ndiv_divider_centroid_um
     - distance between the mean positions of the RH and R1 bars and of the
       R2 bars
   * - pdiv_divider_centroid_um
     - the same for R4 against R5

The row runs along the axis on which the fingers' centres spread most, and
every finger's centre must lie within half the shorter side of its gate from
the row's centre line. The gate dividers are
found by walking chains of rhigh bars from vdd, each step taking the only
other bar on the net reached. A chain that ends at vss with exactly one inner
net on which transistor gates lie is a gate divider, split at that net. The
NMOS divider's chain drives NMOS gates (g1) and the PMOS divider's drives
PMOS gates (g2). The script stops with an error when either input has fewer
than two fingers, when a net name is missing or labels two nets, or when a
divider's chain is not found. The unit counts that the walk finds are
printed as well (ndiv_upper_units and so on) and must equal the netlists'.

Results on the present core
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The figures below are from ``make lu wide matching`` on the re-planned core
(2026-12-25). On the first drawing, ``signoff run signoff/okepor.toml --only
spec`` of 2026-12-24 met every row of the three benches with the same
figures, except 30 wide Metal1 shapes where the first drawing had 24 ptap1
and 6 ntap1 cells.

.. list-table:: Own layout checks on the present core
   :header-rows: 1

   * - Figure
     - Value
     - Row
   * - lu_violations
     - 0
     - latchup, at most 0
   * - wide_violations
     - 0
     - wide_spacing, at most 0
   * - metal1_wide_shapes
     - 11
     -
   * - pair_centroid_um
     - 0.000
     - pair_centroid, at most 0.1
   * - pair_dummies
     - 1
     - pair_dummies, at least 1
   * - pair_rotation
     - 1
     - pair_rotation, at least 1
   * - ndiv_divider_centroid_um
     - 1.686
     -
   * - pdiv_divider_centroid_um
     - 2.383
     -

The 11 wide Metal1 shapes are the pads of the 5 ptap1 and 6 ntap1 cells,
and no Metal1 lies within 0.6 um of any of them. Metal2 has no line wider
than 0.39 um, and the core uses no higher metal. The pair's row runs along y
as dummy, vp, vn, vn, vp, dummy at a pitch of 3.38 um, every device turned by
90 degrees. The walk finds 25 and 24 units in the NMOS gate divider and 37
and 11 in the PMOS one, as in the netlists.

The gate dividers' centroids lie 1.686 um apart (about two bar pitches in a
row of 51 bars) and 2.383 um apart (about 2.8 pitches in a row of 50),
because R2 and R5 are spread evenly but not symmetrically among their
partners. They have no row. An offset turns into a ratio error only through
a gradient of rhigh's sheet resistance, and the kit states no such gradient,
so any limit would rest on an assumed figure.

With tests/faults/pair_aabb.patch applied to a copy, ``make layout`` and the
matching check give pair_centroid_um = 6.760 (two slots of 3.38 um), on the
first drawing and on the re-planned core alike (2026-12-24 and 2026-12-25),
and the kit's DRC and LVS both pass on the first drawing's patched GDS
(``signoff run signoff/okepor_layout.toml --only drc,lvs``, 2026-12-24). The fault entry in
signoff/okepor.toml therefore aims at the pair_centroid row.

Failures met
   The first wide-spacing tests put their just-over cases 5 nm past each
   threshold, so a run compared with ">" instead of ">=" one grid step over
   1 um still passed them. Cases exactly one grid step over the width and the
   run were added. In the first matching tests, the key devices of both
   dividers sat at one height and their gate tracks overlapped, so g1 and g2
   became one net. The check then found no gate divider and stopped, as it
   must, and the test layout now places the two devices apart.

Faults check alone
   ``signoff run signoff/okepor.toml --only faults -j 2`` stopped every
   fault with an error after 60 minutes (2026-12-24, first drawing). With
   no spec result of its own, the check first reruns the whole
   specification on a clean copy, there on one core, and the 270 trip
   samples alone take about 35 minutes on two. With all eight cores the
   clean run gets two and the check finishes in about 41 minutes (Faults
   caught in clean clones). In a whole ``signoff run`` the check reuses the
   spec results, and the four faults took 219 s (2026-12-24, two cores).

Datasheet characterisation
--------------------------

The datasheet states figures that no row of the specification holds: the
lowest supply with RESET_N valid, the supply current over supply and
temperature with RESET_N asserted and released, RESET_N's edges and drive,
and the response to brown-out dips. Each comes from a bench of
signoff/include/okepor_benches.toml on the extracted core, nominal (no
mismatch), fed through the 10 ohm line with 100 pF at the pin and with 1 pF
on RESET_N. ``signoff run`` simulates only the benches that a row names (it
notes the others as not run), so the valid, drive and dip benches run only
under ``make characterise``. The held, release, hyst and idd benches run in
CI for their rows as well and print the same figures there, at each locked
corner's own temperature, and held, release and hyst also at the crossings
at -40 and 105 C.

.. list-table:: Benches of the datasheet figures
   :header-rows: 1

   * - Bench
     - Stimulus
     - Figures
     - In CI
   * - held
     - 0 to 1.32 V in 1 ms
     - lowest_valid_v, lowest_valid_abs_v
     - rows reset_held and reset_valid
   * - release
     - 0 to 1.32 V in 100 us, after the 1 ms ramp that finds the trip
     - lowest_valid_v, lowest_valid_abs_v
     - rows release and reset_valid_100us
   * - valid
     - 132 mV/ms (0 to 1.32 V in 10 ms) up to vdd
     - lowest_valid_v, lowest_valid_abs_v, ratio_max
     - no
   * - idd
     - 13.2 mV/us up to a hold at 0.7 V, then on to vdd
     - idd_held_ua, idd_ua
     - row supply_current (idd_ua)
   * - hyst
     - 0 to 1.32 V in 1 ms and back
     - rise_ns, fall_ns
     - row hysteresis (width_mv)
   * - drive
     - 1.32 V/ms up to a hold at 0.6 V, then on to vdd, with RESET_N swept
       by a voltage source
     - pull_down_ua, pull_down_kohm, pull_up_ua, pull_up_kohm
     - no
   * - dip
     - 1.32 V/ms down from vdd, then dips to 0.65 V with 0.55 V/us edges
     - fall_v, dip_delay_us, dip_width_us, dip_under_us, dip_pulse_us,
       kept_ratio
     - no

``make characterise`` runs these commands on the extracted core
(``--samples 0 -j 3`` and ``--out build/characterise/NAME`` left out) and
writes each log to build/characterise/NAME.log. The figures below are from
the same commands, run one after another on 2026-12-25 on the present core
with ``-j 4`` (``-j 3`` for the two valid runs). Their run times were not
recorded. The idd run ends non-zero, because ``signoff sim`` also judges
the supply_current_total row (3.0 uA) at the supplies and temperatures
where no row holds it, and ten of its 27 figures lie over 3.0 uA. Its log
holds every figure.

.. code-block:: text

   held_locked      signoff sim signoff/okepor.toml held --corner typical,slow,fast --at temp=-40,105
   held_crossed     signoff sim signoff/okepor_crossings.toml held --at temp=-40,105
   release_locked   signoff sim signoff/okepor.toml release --corner typical,slow,fast --at temp=-40,105
   release_crossed  signoff sim signoff/okepor_crossings.toml release --at temp=-40,105
   valid_locked     signoff sim signoff/okepor.toml valid --corner typical,slow,fast --at temp=-40,105
   valid_crossed    signoff sim signoff/okepor_crossings.toml valid --corner slow_rlow,fast_rhigh --at temp=-40,105
   idd              signoff sim signoff/okepor.toml idd --corner typical,slow,fast --at vdd=1.08,1.2,1.32 --at temp=-40,27,105
   hyst             signoff sim signoff/okepor.toml hyst --corner typical,slow,fast
   drive            signoff sim signoff/okepor.toml drive --corner typical,slow,fast --at vdd=1.08
   dip              signoff sim signoff/okepor.toml dip --corner typical,slow,fast

Lowest supply with RESET_N valid
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

lowest_valid_v is the highest VDD, before RESET_N's release edge, at which
RESET_N lies over 0.2 VDD, and lowest_valid_abs_v the same for 0.1 V, so
RESET_N stays valid from that VDD up to the release. 0 means that RESET_N is
valid from the start of the ramp. The benches read both from every time point
of the run, and find the release edge from the time points as well, because
ngspice keeps a measured time to seven digits. On the 10 ms ramp a measured
edge time 1 ns late once counted the first point of the edge itself, and the
first run read 0.827 V at fast, -40 C.

Under about 0.2 V every device of the buffer is in weak inversion. RESET_N
then settles where the pull-down, driven by rst, balances the PMOS's
leakage, but only when the ramp is slow against the time that the leakage
takes to charge the 1 pF line, and rst itself lags VDD on a faster ramp. The
figure therefore moves with the ramp in both directions. Copies of the held
run's deck with ramps of 10 us to 1 s, run to 0.5 V (scratch decks, not
kept, run with ngspice on 2026-12-25), gave at slow, 105 C 0 on the 1 ms
ramp, 0.167 V on 10 ms and 0.133 V on 1 s. At fast, 105 C they gave 0.208,
0.162, 0.144 and 0.142 V on the 100 us, 1 ms, 10 ms and 1 s ramps. At -40 C
RESET_N stayed under 0.2 VDD from 0 V on every ramp up to 10 ms, while
ramps slower than rated let it rise over 0.2 VDD there too (up to 0.155 V at
fast on 30 ms and 0.139 V at typical on 1 s), and slow stayed valid from
0 V. The 10 us ramp, the fastest rated, gave 0 at every corner and
temperature there, and no bench runs it for this figure.

The 1 ms ramp of the held bench is therefore not slow enough, since at slow,
105 C it misses the leakage that a 10 ms ramp shows. The valid bench takes
the slowest rated ramp, 10 ms, which is the worst ramp at slow and slow_rlow
and lies within 2 mV of the 1 s ramp at fast and fast_rhigh. The faster
rated ramps give higher figures elsewhere, so the held (1 ms) and release
(100 us) benches print the figure as well, and the datasheet takes the
highest of the three at each condition.

The figures at each corner, temperature and ramp are in the datasheet
(Electrical characteristics).

Over the three rated ramps the highest figures, both under 0.2 VDD and
under 0.1 V, come at fast_rhigh, 105 C, and RESET_N is valid from 0 V at
-40 C. On the 10 ms ramp RESET_N stays under 5.4e-5 VDD
from 0.6 V to 30 mV under the trip (ratio_max, fast and fast_rhigh at
105 C), as the reset_held row asks on the 1 ms ramp.

Until these runs the brownout bench printed a lowest_valid_v of its own, read
only up to VDD 0.6 V on its ramp to vdd in 1 ms, which is 1.32 V/ms at fast
alone. The held bench now prints the figure on the specification's ramp up
to the release, and the brownout bench no longer does.

Supply current
~~~~~~~~~~~~~~

The idd bench averages the current of the supply source over 100 us twice:
from 100 to 200 us, in the hold at 0.7 V, and from 350 to 450 us, at vdd,
at least 100 us after the release. 0.7 V lies under every rising trip (the
lowest, fast_rhigh at 105 C, is 0.746 V with 3 sigma in the whole CI run of
2026-12-25) and every falling trip (0.711 V there), so RESET_N is asserted
in the hold on any path. The bench fails unless RESET_N stays under 0.2 VDD
through the first window and over 0.8 VDD through the second. The held
current does not depend on vdd, and the three runs at each corner and
temperature give the same figure.

The figures are in the datasheet (Electrical characteristics).

The released current at typical, 1.2 V, 27 C (2.708 uA) is the figure that
the supply_current, supply_current_stretch and supply_current_total rows
judge. The stretch (2.5 uA) and the total (3.0 uA) are rated at that point
alone. Fast exceeds 2.5 uA at every supply and temperature, and typical
exceeds 3.0 uA at 1.32 V at every temperature.

RESET_N edges and drive
~~~~~~~~~~~~~~~~~~~~~~~

The hyst bench measures RESET_N's edges from 10 to 90 % of VDD into the
1 pF load, rising at the release and falling at the assertion of its 1 ms
ramp up and down, so each edge is taken at its own trip. The drive bench
holds the supply at 0.6 V, where the specification starts to hold RESET_N
and the pull-down has the least gate drive of that window, and then at the
lowest rated supply, 1.08 V. A voltage source on RESET_N (part of the bench,
at the output pin) sweeps 20 mV either side of 0.2 x 0.6 V and of
0.8 x 1.08 V at 1 mV/us. The figures are its current at the middle and the
slope resistance over 10 mV either side. The bench fails unless rst is high
in the first hold and low in the second, and unless each current has the
sign of its state. The supply at the pin sits 1 mV under the 1.08 V setting
while the pull-up drives.

The figures are in the datasheet (Electrical characteristics), where the
rise and fall times come from the CI run's hyst bench. The hyst run above,
on the present core, gave rise times of 40.3, 33.5 and 52.9 ns and fall
times of 57.3, 50.0 and 63.5 ns at typical, slow and fast.

At the crossings the edges are slowest at fast_rhigh, 105 C, and fastest at
slow_rlow, -40 C (``signoff sim signoff/okepor_crossings.toml hyst
--samples 0`` of 2026-12-25 on the core before the brown-out path, and the
whole CI run of 2026-12-25 on the present core).

The pull-down at 0.6 V is weakest at slow, -40 C (388 kohm of slope
resistance), because the buffer's 0.5/0.13 um NMOS has 0.6 V of gate drive,
little more than its threshold when cold (0.45 V at typical, 27 C,
Transistors). It still holds RESET_N under 7.7e-7 VDD in the held window there
(held bench, slow, -40 C), since only leakage pulls against it.

Brown-out response
~~~~~~~~~~~~~~~~~~

The dip bench starts from the operating point at vdd, above every rising
trip, where released is the only state, and fails unless RESET_N is over
0.8 VDD before each dip. A first run ramps the supply down at 1.32 V/ms to
0.6 V and takes the falling trip where RESET_N crosses VDD/2. The dips go
to 0.65 V, under every falling trip and above the 0.6 V from which reset is
held, with edges of 0.55 V/us (1.2 to 0.65 V in 1 us) and steps of at most
10 ns. A dip asserts RESET_N when RESET_N falls under 0.2 VDD. The delay runs
from VDD falling through the falling trip to RESET_N under 0.2 VDD, in a dip
with 10 us of flat bottom, which must assert and release again. A dip with
no flat bottom comes next, and then eight steps of bisection over the flat
width from 0 to 10 us find the shortest that asserts to 39 ns. The bench
prints that width, the time the dip spends under the falling trip, how long
it holds RESET_N under 0.2 VDD, and the lowest RESET_N over VDD in the widest
dip that did not assert.

The figures are in the datasheet (RESET_N in supply dips).

The falling trips equal those of the hyst bench. The shortest asserting dip
spends less time under the falling trip than the delay, because the
comparator, once tipped, finishes the assertion after VDD has come back. That
dip gives only a short reset pulse, while a dip 39 ns shorter leaves RESET_N
at 0.97 VDD or more, so no partial pulse was seen. The
brownout bench's stimulus (the 1 ms ramp from 0 and two fixed dips with
10 us edges) serves neither the falling trip nor the search, so the dip
bench is a deck of its own and brownout keeps its row.

Rows and CI
~~~~~~~~~~~

The lowest supply with RESET_N valid gates something the specification
leaves open below 0.6 V, so reset_valid (held.lowest_valid_v) and
reset_valid_100us (release.lowest_valid_v) are rows of the project's own in
signoff/okepor.toml, at each locked corner's temperature, and in
signoff/okepor_crossings.toml, at -40 and 105 C. Their limit, 0.25 V, lies
under the threshold of the kit's minimum-length lv devices (0.40 to 0.45 V
at typical, 27 C, Transistors), so RESET_N is valid before the core's logic
can switch. Both read the runs that reset_held and release already make, so
CI gains no run, and both are met (highest 0.1702 and 0.2247 V, at
fast_rhigh, 105 C, in the runs above). The idd run of the supply_current
row now simulates 450 us in place of 300 us (12 s, ``signoff sim
signoff/okepor.toml idd --corner typical`` of 2026-12-25, 1.8937 uA as
before). The other figures have no limit in the specification and no row.
The edges and the asserted current print in every CI log. Of the rows that
these benches feed, only supply_current_stretch is pending.

Simulation of the extracted core
--------------------------------

Every row simulates the netlist that signoff extracts
from the drawn core (capacitance only). On the re-planned core it has 1529
equations against 1249 for the schematic (ngspice's ``acct`` on a copy of a
trip deck at typical, 27 C), and 1524 wiring capacitors. 901 of these touch
the floating bodies of the 200 resistor bars, which couple neighbouring
strings into a mesh (extracted netlist of ``signoff run
signoff/okepor_layout.toml``, 2026-12-24). The first drawing's netlist had
1441 equations and 1421 wiring capacitors.

Solver
~~~~~~

With ngspice's default sparse solver, a trip run on the extracted core took
18 s against 1.5 s on the schematic. The two runs below are the trip bench at
typical, 27 C, nominal (``signoff sim signoff/okepor.toml trip --corner
typical --samples 0``, and the same with ``--schematic``, 2026-12-24), each
rerun from a copy of its deck with ``acct`` added to the options.

.. list-table:: ngspice statistics of one trip run, 1 us maximum step
   :header-rows: 1

   * - Netlist and solver
     - Time points (rejected)
     - Iterations
     - Fill-in
     - Factor time (s)
     - Analysis time (s)
     - Trip (V)
   * - schematic, sparse
     - 959 (33)
     - 2509
     - 2168
     - 0.10
     - 0.79
     - 0.911014
   * - extracted, sparse
     - 955 (33)
     - 2309
     - 43270
     - 14.6
     - 18.4
     - 0.911981
   * - extracted, KLU
     - 955 (33)
     - 2389
     - 4607
     - 0.21
     - 0.95
     - 0.911981

The extracted run takes as many time points and iterations as the schematic
one. Its time goes into factoring the matrix, because the sparse solver's
ordering of the capacitor mesh leaves 20 times the fill-in. KLU orders the
same matrix with a tenth of that fill-in and gives the same trip to seven
digits, so the [spice] options of both bench configurations select it. KLU has
no noise analysis with the kit's OSDI models in ngspice 45 ("Noise simulation
is not (yet) supported with 'option KLU'"), so a deck that runs ``.noise``
must select the sparse solver itself with ``.option sparse``.

Comparator start-up on the drawn core
-------------------------------------

The comparator_startup row is measured on the comparator inside the whole
core, in the netlist extracted from the drawn okepor. benches/startup.py is a
command bench (bench ``startup``, cell okepor). It brings the labelled nets
vn, vp, out and rst out as ports with the probe wrapper of the model bench
and runs one ngspice deck at the corner that signoff sets. The comparator is
not drawn as a leaf cell of its own. Its output is loaded by the drawn
Schmitt trigger and the wiring of the core, and RESET_N by 1 pF as in the
other benches.

The deck ramps the supply to 0.75 V in 20 us through 10 ohm, holds vp 10 mV
above vn about 0.2 V and swaps the two at 60 us. The swing is the mean of out
from 50 to 60 us minus its mean from 110 to 120 us, divided by the mean
supply from 110 to 120 us. The dividers drive the taps inside the core as
well, so each tap is forced through 100 ohm. Against the dividers' output
resistance of about 1 Mohm, the forced difference moves by 1e-4 of the gap
between the taps that the dividers alone would set, which is under 75 uV at
0.75 V. The bench measures the difference in both windows and fails when it
is more than 0.1 mV away from 10 mV. The largest error in the runs below was
33 uV (slow_rlow, -40 C). The bench also exits with status 1, and prints no
swing, when ngspice stops, a measure fails or is printed twice, a window ends
short of its time, or the printed swing does not follow from its three
measures.

On the schematic (``--schematic``) signoff gives the bench the schematic of
okepor with its blocks, and the same deck runs on it. The block column is
okepor_comp's schematic alone, driven through 1 Mohm and loaded by the
Schmitt trigger and estimated wire loads of 2 and 8 fF. That deck
(design/comparator.sp) was the start-up bench until the row moved into the
core, and its figures are from ``signoff sim`` of the same day.

.. list-table:: Swing at VDD 0.75 V, 2026-12-24, nominal
   :header-rows: 1

   * - Corner
     - Temperature (C)
     - Extracted
     - Schematic
     - Block alone
     - Tap error (uV)
   * - typical
     - 27
     - 0.94966
     - 0.94966
     - 0.94963
     - 15.6
   * - slow
     - -40
     - 0.97591
     - 0.97591
     - 0.97590
     - 24.6
   * - fast
     - 105
     - 0.88005
     - 0.88001
     - 0.87997
     - 6.3
   * - slow_rlow
     - -40
     - 0.97477
     - 0.97477
     - 0.97476
     - 33.1
   * - slow_rlow
     - 105
     - 0.90874
     - 0.90874
     - 0.90870
     - 24.5
   * - fast_rhigh
     - -40
     - 0.97477
     - 0.97476
     - 0.97475
     - 1.9
   * - fast_rhigh
     - 105
     - 0.86725
     - 0.86719
     - 0.86717
     - 2.3

The extracted figures come from ``signoff sim signoff/okepor.toml startup
-j 2`` and ``signoff sim signoff/okepor_crossings.toml startup -j 2`` after
``make layout``, and the schematic ones from the same commands with
``--schematic``. The tap error is the largest deviation of the extracted
tap difference from 10 mV in either window. The row holds at every point,
with the smallest margin at fast_rhigh, 105 C (0.86725 against 0.8).

The extracted swing is at most 6.3e-5 above the schematic one, and the
wiring capacitance has no part in it. The 8.35 fF between the comparator's
two branches, the 4.10 fF from out to one branch and the 26.8 fF on the tail
slow the output down. In scratch copies of the run decks (not kept), out
crossed VDD/2 after the swap 0.26 to 0.67 us later than on the schematic,
and on the first rise 0.16 to 0.49 us later, at fast, slow, slow_rlow,
-40 C and fast_rhigh, 105 C. The windows begin 29 us after the first rise
and 47 us after the fall, so both averages are settled. With all 1532
wiring capacitors of the present extraction deleted from the netlist at
fast_rhigh, 105 C, the swing stayed 0.867249. With the drawn junction areas
(as, ad, ps, pd and pre_layout=0) replaced by the kit's own from w, as in the
schematic, it became 0.867186, the schematic figure. The small difference
therefore comes from the drawn source and drain junctions. It shows in the
output's low level when hot (59.95 mV extracted against 59.99 mV on the
schematic).

Trip model
----------

model/trip_model.py predicts the rising trip from block runs of the extracted
core, and model/bench.py is the command bench (bench ``model``) that makes
those runs at the corner that signoff sets, fits the model and compares it
with the whole detector. The bench brings the nets vn, vp, rst and out of the
extracted okepor out as ports, so every block run probes the drawn core.
Every ramp deck feeds the core through the 10 ohm line with 100 pF at the pin
and holds several temperatures, each set with ``option temp`` before its
analysis.

.. list-table:: Block runs of the model bench at each corner
   :header-rows: 1

   * - Run
     - Conditions
     - Gives
   * - Tap sweep
     - DC, VDD 0 to 1.32 V, rst held at VDD (hysteresis switch open), -40, 27
       and 105 C
     - vn(VDD) and vp(VDD), the crossing and the slope S
   * - Offset sweep
     - DC, taps driven at their crossing, difference -15 to +15 mV
     - offset, the tap difference at which rst falls through VDD/2
   * - Lag
     - ramp, taps loaded by the comparator, rst held at VDD
     - lag, the time by which vp - vn reaches the offset after its static
       curve does, the supply there (V_cross) and the taps' waveforms
   * - Forced crossings
     - the ramp of the lag run, with the lag run's taps replayed by sources
       and moved in time so that they cross at VDD = Vx + 0, 0.12, 0.24 and
       0.36 V
     - delay, from the comparator's input crossing to RESET_N at VDD/2,
       against the supply at the crossing
   * - Mismatch
     - DC at the static crossing, -40, 27 and 105 C, one instance of the core
       with the corner's mismatch sections for each seed 1 to 30
     - each draw's vp - vn and offset
   * - Noise
     - ``.noise`` at the nominal trip, 27 C, sparse solver
     - input noise referred to VDD from 10 Hz to 1/(2 pi delay) of the 1 ms
       ramp
   * - Whole detector
     - ramps of 1 ms, 100 us, 30 us and 10 us at -40, 0, 27, 70 and 105 C
     - release time and trip, which the model is compared with

The taps cross at t_cross = Vx/r + lag on a ramp of rate r from 0 V, at the
supply V_cross, and RESET_N is released after delay(T, ramp, V_cross). The
lag is a quadratic in the logarithm of the ramp time, and the delay a
quadratic in V_cross whose coefficients are quadratics in that logarithm.
The crossing, the slope and every coefficient in the ramp time are
quadratics in temperature through -40, 27 and 105 C. The lag and the forced
crossings are run on the 10 us, 100 us and 1 ms ramps, so the points at 0
and 70 C and every point of the 30 us ramp are predictions that the model
was not fitted on. The bench labels them unfitted in its printout and in
model.json. Above 1 ms the ramp term is extrapolated.

Ramps of 10 and 100 us start at 0 V, because the taps' lag is still
building up 1 to 2 us before the crossing. The 1 ms lag run starts at 0.7 V
from its operating point, and the 1 ms forced crossings start 50 mV under
their crossing, because the taps settle in a few microseconds. The whole
detector always ramps from 0 V, as the trip bench does. The forced taps
replay the lag run's loaded waveforms through ideal sources, since sources
that drove the taps through the dividers' output resistance would count the
comparator's load on the taps a second time (attempt 3 below). The replay
from 0 V gives the delay of the whole detector to 0.2 ns on the 10 us ramp at
typical, 27 C (attempt 5), although the lag run holds rst high.

The trip bench measures the trip as VDD at the release, so a release after
the top of the ramp reads 1.32 V whenever it comes. Where the model or the
whole detector releases after the top, the bench therefore compares the
release times and converts their difference to supply at the ramp's rate
(100 ns on the 10 us ramp is 13.2 mV). Elsewhere it compares the trips.

The bench prints, for each point, the model's and the whole detector's trip
and release time, whether the point is fitted and which of the two is
compared. The figures are:

.. list-table:: Figures of the model bench
   :header-rows: 1

   * - Figure
     - Points
     - Row
   * - error_mv
     - 1 ms ramp, -40, 0, 27, 70 and 105 C
     - model_agreement
   * - error_100us_mv, error_10us_mv
     - 100 us and 10 us ramps, -40, 27 and 105 C
     - model_ramp_100us, model_ramp_10us
   * - error_30us_mv
     - 30 us ramp, -40, 0, 27, 70 and 105 C, unfitted
     - model_ramp_30us
   * - error_100us_unfitted_mv, error_10us_unfitted_mv
     - 100 us and 10 us ramps, 0 and 70 C
     -
   * - error_fitted_mv, error_unfitted_mv
     - every fitted point, every unfitted point
     -
   * - drift_mv
     - the model on the 1 ms ramp at every degree from -40 to 105 C
     - model_drift
   * - sigma_m40_mv, sigma_27_mv, sigma_105_mv
     - the model's trip sigma at -40, 27 and 105 C
     -
   * - noise_uv
     - rms trip noise at 27 C, an estimate from ``.noise`` because ngspice's
       devices make no noise in a transient
     -

The ramp rows use the same 8 mV as model_agreement. The specification
gives one figure for the model's agreement with the transistors and names no
ramp, so the same figure is held on every ramp that the model predicts.

The figures below are from ``signoff sim signoff/okepor.toml model --corner
C -j 1 --out build/signoff/okepor.sim.model_C`` of 2026-12-25 at typical,
slow and fast, extracted, with the kept form of the model (attempt 5
below). The three runs ran side by side on one core each. From the first to
the last file of its run folder the bench took 296, 309 and 283 s at
typical, slow and fast, and the whole ``signoff sim`` at typical, extraction
included, took 4 min 58 s.

.. list-table:: Parts of the model
   :header-rows: 1

   * - Figure
     - Typical
     - Slow
     - Fast
   * - Static crossing at -40 / 27 / 105 C (V)
     - 0.8913 / 0.8951 / 0.8911
     - 0.9571 / 0.9614 / 0.9565
     - 0.8262 / 0.8306 / 0.8287
   * - Offset at -40 / 27 / 105 C (mV)
     - -0.15 / -0.45 / -1.05
     - -0.05 / -0.35 / -0.85
     - -0.25 / -0.55 / -1.35
   * - Slope S at -40 / 27 / 105 C
     - 3.31 / 2.49 / 1.72
     - 3.65 / 2.82 / 2.00
     - 2.96 / 2.16 / 1.47
   * - Lag + delay on the 1 ms ramp, 27 C (us)
     - 2.57 + 2.94
     - 2.94 + 3.30
     - 2.15 + 2.60
   * - Lag + delay on the 10 us ramp, 27 C (us)
     - 2.10 + 1.03
     - 2.31 + 1.29
     - 1.82 + 0.82
   * - V_cross on the 10 us ramp, -40 / 27 / 105 C (V)
     - 1.173 / 1.172 / 1.155
     - 1.265 / 1.267 / 1.251
     - 1.072 / 1.071 / 1.055
   * - Spread of vp - vn / offset over 30 seeds, -40 / 27 / 105 C (mV)
     - 5.53 / 4.43 / 2.96, 1.13 / 1.13 / 1.15
     - 6.23 / 5.13 / 3.66, 1.17 / 1.15 / 1.16
     - 4.84 / 3.66 / 2.41, 1.10 / 1.10 / 1.18

These runs were made on the core before the brown-out path. The model bench
of the whole CI run of 2026-12-25 on the present core gave the same static
crossings, offsets and slopes, lags and delays up to 0.09 us longer, crossings
on the 10 us ramp 3 to 7 mV higher, and spreads over the 30 seeds up to
0.34 mV smaller for vp - vn and 0.35 to 0.39 mV larger for the offset. The
model's errors against the whole detector from that run, fitted and
unfitted, its sigma and its noise are given in the datasheet (Trip model).
The 10 us ramp's error fell from 8.93 / 1.01 / 9.61 mV to 0.87 / 1.19 /
0.56 mV (attempt 5).

The static crossing lies 6 to 8 mV under the trip on the 1 ms ramp. The
divider lag and the comparator delay, 4.8 to 6.2 us together, make up the
rest. On the 10 us ramp the loaded taps cross 2 us after the static crossing,
when the supply is already 0.23 to 0.31 V higher, and the comparator resolves
at that supply. At slow the release comes after the top of the ramp at every
temperature, and at typical at -40 C. The 30 us ramp, the worst of the
unfitted points, finds the model early by 120 ns at typical, 27 C: a lag run
and a forced crossing on that ramp (scratch runs of the bench's functions on
the same netlist, 2026-12-25) gave 2.396 us of lag against the model's 2.354
us and 1.346 us of delay against 1.267 us, so both quadratics in the ramp
time sag between their 10 and 100 us points.

The bench's ramp decks carried the 10 ohm supply line without the 100 pF at
the pin until this form of the model. With it the whole detector's trips
moved by 0.07 mV at most at typical (``signoff sim signoff/okepor.toml model
--corner typical`` of 2026-12-25, before and after).

Mismatch of the model
~~~~~~~~~~~~~~~~~~~~~

Mismatch draw k moves the static crossing by (offset_k - diff_k)/S, with
diff_k the draw's vp - vn at the nominal static crossing and offset_k its
comparator offset, and the model's sigma is the spread of that shift over
the draws at each temperature. For each seed k the bench writes one deck with
the corner's mismatch sections and ``seed=k``, as signoff gives the trip
bench's sample k. At each of -40, 27 and 105 C the deck first holds rst at
VDD through 1 ohm with the taps free and reads vp - vn. It then frees rst,
drives the taps through 1 ohm at the crossing's common mode and sweeps their
difference over the nominal offset ±8 mV in 0.1 mV steps. The earlier deck
held one instance of the core for the taps and another for the comparator,
at 27 C alone and with seeds 1 to 12.

ngspice draws the kit's mismatch parameters as it expands the netlist, so one
instance of the same extracted netlist draws, device for device, what the
trip bench's sample k draws. A whole-detector run on the 1 ms ramp with one
instance and seeds 5 and 17 at 27 and 105 C gave the trips of the trip
bench's samples 5 and 17 to all seven printed digits (0.9029384, 0.8993227,
0.8985630 and 0.8952516 V; scratch decks beside ``signoff sim
signoff/okepor.toml trip --corner typical --samples 30`` of 2026-12-25). The
model's trip for seed k can therefore be set against sample k itself.
Every element that the bench adds to its decks (sources, resistors, B
sources) has no mismatch, so the draws do not depend on them.

``python3 doc/sigma_table.py`` reads the spec folder of a signoff run, the
trip bench's sample runs and each corner's model.json, and prints the two
sigmas at each corner and temperature, with the range that holds the true
sigma at 95 %, and the seed-by-seed difference of the trips. The sigma of 30
samples falls between 0.744 and 1.256 times the true sigma at 95 %
(chi-square with 29 degrees of freedom). At typical the first run of the script
used ``signoff sim signoff/okepor.toml trip --corner typical --samples 30``
and the model run above (both of 2026-12-25, extracted, ``python3
doc/sigma_table.py --trip build/signoff/okepor.sim.trip/spec/trip --model
build/signoff/okepor.sim.model_typical/spec/model``) on the core before the
brown-out path.

The mean of the seed-by-seed difference is the model's nominal error on the 1
ms ramp, and its sigma of 0.04 to 0.07 mV is what the linear shift leaves of
each draw. Before, the model drew 4.45 mV of input spread at 27 C alone and
divided it by S at every temperature, which gives 1.34 mV at -40 C and 2.59
mV at 105 C (``signoff sim signoff/okepor.toml model --corner typical`` of
2026-12-25, before the change) against 1.75 and 1.92 mV of the transistors.
The spread of vp - vn falls when hot by about as much as S does. The
datasheet gives the table of every corner (Trip model) from the whole CI run
of 2026-12-25 on the present core. Over its nine corners and temperatures the model's sigma
lies within 1.005 and 1.028 of the transistors', and no seed differs by more
than 0.34 mV.

Attempts against the 10 us ramp
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Attempts 1 to 4 ran the model bench at typical and fast on 2026-12-24 (the
1 ms agreement stayed between 0.47 and 0.53 mV in all of them).

Attempt 1, ideal taps and block runs from 0.7 V
   The delay was taken with the taps driven along their static curves by
   ideal sources, and every block ramp started at 0.7 V. error_10us_mv was
   30.4 mV at typical and 41.1 mV at fast, the model early by 0.2 to 0.3 us.

Attempt 2, taps driven through their output resistance
   On the view that the comparator's kickback into the megaohm taps slows the
   release, the delay run drove the taps through their own output resistance
   (1.9 to 2.1 Mohm for vn and 1.0 to 1.1 Mohm for vp, from a 10 nA probe in the
   tap sweep) and measured the delay from the comparator's own input
   crossing. error_10us_mv fell to 23.0 and 29.3 mV.

Attempt 3, attempt 2 with fast block ramps from 0 V
   The lag on the 10 us ramp was 1.9 us against 2.6 us on the 100 us ramp,
   because from 0.7 V the ramp reaches the crossing in 1.5 us, before the
   taps' lag has built up. Starting the 10 and 100 us block ramps at 0 V gave
   7.8 and 16.3 mV, now with the model late, so the source resistance of
   attempt 2 had counted the comparator's load twice, once in the lag and
   once in the delay.

Attempt 4, ideal taps with fast block ramps from 0 V
   The delay run went back to ideal sources with the start of attempt 3.
   error_10us_mv was 8.78 mV at typical and 9.73 mV at fast (0.86 mV at
   slow), the model late by about 70 ns of the 3 us between the static
   crossing and the release. On the re-planned core the same form gave 8.93
   mV at typical (``signoff sim signoff/okepor.toml model --corner typical``
   of 2026-12-25) and 9.61 mV at fast (``signoff run signoff/okepor.toml
   --only spec,lock`` of 2026-12-25).

Attempt 5, delay against the supply at the crossing (kept)
   The hysteresis switch is not the cause. With the gate of MH held at VDD
   in a copy of the extracted netlist, the whole detector on the 10 us ramp
   released 0.55 mV lower at 27 C and 0.63 mV lower at 105 C (1.30697 to
   1.30642 V and 1.26939 to 1.26876 V, typical). The error lay in the delay
   run. Its static taps crossed at 0.895 V with a common mode of 0.29 V,
   while the loaded taps on the 10 us ramp cross at 1.172 V with a common
   mode of 0.59 V, because vn overshoots to 0.69 V while the dividers lag
   the ramp. Scratch runs at typical, 27 C (2026-12-25) split the delay:

   .. list-table:: Delay on the 10 us ramp, typical, 27 C
      :header-rows: 1

      * - Taps at the comparator
        - Delay (us)
      * - static curves, crossing at 0.895 V (attempt 4)
        - 1.089
      * - static curves, moved to cross at 1.172 V
        - 0.858
      * - the same, both raised to a common mode of 0.59 V
        - 1.118
      * - lag run's loaded taps replayed from 0 V
        - 1.029
      * - the whole detector
        - 1.029
      * - loaded taps replayed from an operating point 3 us before the
          crossing
        - 0.982
      * - loaded taps replayed with VDD held at 1.17 V
        - 1.063

   The higher supply makes the comparator 231 ns faster and the higher common
   mode 260 ns slower, and the ideal sources hide nothing once they replay
   the loaded taps from 0 V. Started from an operating point, the replay is
   up to 64 ns faster because the comparator's slow nodes have not caught
   up with the ramp. The forced crossings of the table of block runs
   therefore replay the lag run's taps along the ramp from 0 V, moved in time
   so that they cross at four supplies, and the model takes the delay at its
   own V_cross. error_10us_mv became 0.87 mV at typical, 1.19 mV at slow
   (now by release time) and 0.56 mV at fast (runs above), and every other
   figure of the table above is met.

The 10 us row is met at every locked corner and left signoff/pending.

Planted faults
--------------

tests/faults/r3_rhigh.patch draws the NMOS divider's load R3 as rhigh
instead of rppd, in okepor_ndiv.spice and the layout script alike, with the
resistance kept at 27 C. The 44 units and both dummies become rhigh bars
0.8 um wide and 26.85 um long (21.5 um² each), placed at a 1.16 um pitch so
that the gap between bars stays 0.36 um. ``python3 design/load_strings.py``
(2026-12-24, typical resistor models) gives 2.2403 Mohm for the rhigh string
and 2.2405 Mohm for the 44 rppd units of 0.5 x 100 um at 27 C. From -40 to
105 C the rhigh string falls from 2.607 to 1.867 Mohm (-2277 ppm/K), while
the rppd string rises from 2.220 to 2.275 Mohm (+171 ppm/K). On a patched
copy, ``make layout`` and ``signoff run signoff/okepor_layout.toml --only
drc,lvs`` passed DRC and LVS (area 23114 um² on the first drawing of the
core and 16968 um² on the re-planned one), and ``signoff sim
signoff/okepor.toml drift --corner CORNER`` gave the drift below at each
corner (2026-12-24, extracted, nominal). Two entries in okepor.toml apply
the patch. One fails the drift row, and the other fails model_static_drift,
the drift of the trip model's static crossing. A patched copy gave 113.5 mV
there at fast (``signoff sim signoff/okepor.toml model_static --corner
fast``, 2026-12-24), and the full model bench gave 113.2 mV of predicted
drift at fast. The second entry aims at the static bench, which takes about
6 s a corner, because the full model bench at every corner added 14 minutes
to the faults check of ``signoff run signoff/okepor.toml`` (2026-12-24).
That run caught all three faults of okepor.toml.

.. list-table:: Rising-trip drift from -40 to 105 C, extracted core
   :header-rows: 1

   * - Corner
     - Drift as designed (mV)
     - Drift with R3 as rhigh (mV)
   * - typical
     - 4.1
     - 83.0
   * - slow
     - 5.1
     - 64.0
   * - fast
     - 4.7
     - 113.3

Faults caught in clean clones
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With each KLayout run in a temp folder of its own, the faults check was run
in two fresh clones of the project, one after the other, each beside the
shared folder and with an empty HOME: ``git clone``, ``make layout
layout-png``, then ``signoff run signoff/okepor.toml --only faults`` and
``signoff run signoff/okepor_layout.toml --only faults`` (2026-12-25). With
--only faults, signoff first reruns the whole spec on a clean copy at two
cores, which takes most of the time. Each fault was caught in both runs,
with the same figures, and okepor_layout's one fault failed LVS in both.

.. list-table:: faults check in two clean clones, 2026-12-25
   :header-rows: 1

   * - Fault
     - Row or check that failed
     - First clone
     - Second clone
   * - hysteresis_switch
     - hysteresis
     - -16.63 to -12.92 mV
     - -16.63 to -12.92 mV
   * - r3_rhigh_drift
     - drift
     - 64.05 to 113.26 mV
     - 64.05 to 113.26 mV
   * - r3_rhigh_model
     - model_static_drift
     - 65.53 to 113.53 mV
     - 65.53 to 113.53 mV
   * - pair_aabb
     - pair_centroid
     - 6.76 um
     - 6.76 um
   * - pair_finger_rewired
     - lvs
     - 14 sg13_lv_pmos in the layout against 13
     - 14 sg13_lv_pmos in the layout against 13
   * - Faults caught, okepor.toml
     -
     - 4 of 4 (2431 s)
     - 4 of 4 (2301 s)
