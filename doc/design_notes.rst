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
     - 2 x 0.5/8.75
     - 0.194
     - -0.917
     - -2.06
     - 0.452
     - 0.459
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
     - 2 x 0.7/7.5
     - -0.326
     - +0.632
     - -1.16
     - 0.644
     - 0.659

A long sg13_lv_nmos has a much lower threshold than a short one (0.19 V at 10
um against 0.45 V at 0.13 um). M1 and M2 are series stacks of two devices with
one gate, because the kit's MOS model is stated valid only up to 10 um, and
``make devices`` characterises each stack as drawn. Each device of a stack
carries its own short-channel edges, so the NMOS stack has the threshold of a
10 um device and a flat gate 11 mV above that of one 17.5 um device. The PMOS
mobility exponent is near -1.1, not the -2 that the paper assumes, so size.py
takes the measured exponent.

Sizing
~~~~~~

``make size`` (design/size.py) solves equations 11 to 16 of the paper's
section V with the measured devices and the rppd coefficient for a trip of
0.90 V and taps of 0.32 V. Its first cut is kN 0.520, kP 0.742, R3 34.0 and
R6 26.0 rppd units, VGS1 0.468 V and VSG2 0.668 V, ID1 335 nA and ID2 242 nA.
The netlists round these to whole units and were then tuned on the trip
itself (below).

Dividers
~~~~~~~~

``make divider`` (design/divider.py sweep) sweeps VDD with both dividers as
netlisted and hyst tied high, and prints at the crossing the trip, the tap,
the slope of vp - vn against VDD, M1's VDS - VDsat (PSP's own vdss), the trip
step with hyst low and MH's on-resistance against RH.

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

These are targets of the plan, not rows of the specification. Each stands in
signoff/pending under a key with no colon.

Slope of vp - vn at the crossing
   The plan asks for 3 V/V or more at every corner and temperature. The best
   is 1.48 V/V (fast, 105 C) to 3.37 V/V (slow, -40 C). At the flat bias this
   kit gives 10 to 20 uA per square at any length, so a 0.3 uA branch needs
   W/L near 0.03, M1 is long, its flat gate sits near 0.44 V and kN near
   0.49, not the 0.8 of the plan. The product kN·gm/ID is about 4 for every
   M1 length from 0.3 to 20 um, so length buys no slope, and vn = VDD - R3·ID1
   takes 1 from it. Attempts: M1 lengths of 0.3 to 20 um in the sizing sweep
   (slope unchanged within 10 %); a tap target raised from 0.28 to 0.32 V
   (slope at fast, 105 C from 1.2 to 1.48 V/V). The measured trip sigma is
   3.1 to 4.0 mV, so the mismatch budget of the plan (15 mV at 3 sigma)
   still holds with the lower slope.

M1 saturation at fast, 105 C
   M1's VDS - VDsat is -10 mV there. A 0.28 V tap gave -36 mV; raising the
   tap to 0.32 V brought it to -10 mV. Clearing it needs a typical tap near
   0.34 V, which puts the slow, -40 C tap near 0.40 V, against the
   comparator's input range.

Crossings of transistor and resistor corners
   A scratch run of the divider sweep (not kept) gave trips of 1.037 to
   1.078 V with 41 mV of drift at ss with bcs resistors, 0.733 to 0.769 V
   with 35 mV at ff with wcs, 16.5 mV of drift at tt with wcs and 20.2 mV at
   tt with bcs; sf and fs stay near 0.91 and 0.89 V. The rppd sheet corner
   moves the trip without moving the flat point. These are the crossings that
   the specification asks to run before the corners close. They are not run
   on the whole detector yet.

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
   Four of 270 trip runs (tt, ss and ff, mismatch samples) stopped with
   'timestep too small' at node vdd as rst regenerated, with
   method=gear reltol=1e-4. abstol=1e-13 alone still lost three. The
   options now add cshunt=1e-16 (0.1 fF on every node, under 2 % of the
   estimated wire loads) to abstol=1e-13, and all 270 runs finish; the trip
   of the four rerun cases moved by under 0.1 mV between the working options.

Edge count in the function bench
   The bench counts RESET_N's edges as a mean times a length, which came out a
   hair under 1 with the new options, so the run read ok = 0 although the
   detector released once. The counts are now compared with 0.5 and 1.5.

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

Layout of the core
------------------

The figures below come from ``signoff run signoff/okepor_layout.toml`` (DRC
with the kit's deck, LVS and extraction) and ``make lu`` on the GDS that
``make layout`` writes.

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
   Two of the channel's ptap1 risers landed 0.15 um from the Metal1 pad of a
   vss drop (M1.b). A tie now moves along until it is 0.8 um from every vss
   drop.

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

LU.b as a bench
   signoff ran the ``lu`` command bench at every corner although it says
   no_corners, and dropped its figure because the command reads no
   $SIGNOFF_NETLIST. The row stays open with a 'tool:' reason in
   signoff/pending, and ``make lu`` stands in (lu_violations = 0).

Area row alone
   With the area as its only row, the configuration's spec check failed
   because no binding row was measured by a bench. The function bench now
   runs on the extracted core at the three corners and gives 1 at each.

Simulation of the extracted core
--------------------------------

Every row except the start-up row simulates the netlist that signoff extracts
from the drawn core (capacitance only). It has 1441 equations against 1249 for
the schematic, and 1421 wiring capacitors, 192 of them on the floating bodies
of the resistor bars, which couple neighbouring strings into a mesh.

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
