Design review
=============

The plan was reviewed before any design work by reviewers who had only the
specification, its locked rows and the plan. They worked concrete cases by hand
(square-law and EKV estimates, no simulation), and every fault below was shown
with its failing case. The plan was then fixed. No limit was eased. A second
reading of the plan later added case 8.

.. list-table::
   :header-rows: 1
   :widths: 4 30 9 34 23

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - Fast corner, -40 to 105 C, with rhigh loads: rhigh's -2300 ppm/K against
       a tap current that rises only 840 to 1040 ppm/K leaves 23 to 53 mV of
       drift; the slow corner errs the other way, so no choice of kN and kP
       centres both.
     - fatal
     - Loads R3 and R6 are rppd (+170 ppm/K, sheet within 10 %), and M1 and M2
       sit at their bare zero-TC bias. Gate dividers, RT and RH stay rhigh.
     - drift bench at every corner; ``make divider-loads`` (rhigh against
       rppd loads at three corners)
   * - 2
     - Typical and fast, 105 C, taps at 0.2 V: M1's overdrive grows by about
       80 mV and M1 leaves saturation, so the slope of vp - vn falls from 4 to
       about 1.3 V/V and every input-referred error triples when hot.
     - serious
     - Crossing between 0.2 and 0.35 V, M1's length chosen for kN near 0.8,
       kN and kP tuned on the trip at three temperatures and three corners.
     - drift bench; ``make divider`` prints the slope and M1's VDS - VDsat at
       the crossing
   * - 3
     - Slow transistors with low sheet, fast with high: the trip leaves 0.78 to
       1.02 V with rhigh loads.
     - serious
     - rppd loads cut the sheet term to about 20 mV; the typical trip is
       centred between the crossing corners.
     - trip and drift benches run at the crossings outside CI before the
       corners close (``make crossings``, run on 2026-12-24, design notes,
       Blocks at the crossings of the corners), and the rows of
       okepor_crossings
   * - 4
     - Typical, ramp up and back: RH as 3 % of R1 gives about 5 mV of
       hysteresis, under the 15 mV floor.
     - minor
     - RH is about 4 % of R1 + R2; MH's on-resistance at slow, -40 C is under
       a tenth of RH.
     - hyst bench
   * - 5
     - Fast, 105 C, 1.08 V: a long-channel output NMOS leaks 0.16 to 0.3 uA
       against 0.35 uA sourced, so the comparator output stalls under the
       Schmitt trigger's upper threshold.
     - minor
     - Output NMOS and its diode short enough for a normal threshold, or a
       PMOS mirror gain of 2 or more.
     - function bench at the fast corner (RESET_N above 0.8 VDD at vdd)
   * - 6
     - Any mismatch run: the kit draws rhigh's sheet, width and length
       mismatch with a mean of one sigma, so a small unit reads about 1.6 %
       high in every sample and the mean trip moves by 3 to 11 mV.
     - minor (kit)
     - Every rhigh resistor is a string of one unit of at least 20 um².
       The mismatch mean is compared with the nominal trip and the shift is
       recorded as a kit effect.
     - trip bench, 30 samples against the nominal run at the five corners
       (design notes, Timestep too small at the release)
   * - 7
     - 270 trip runs of a 1 ms ramp take 11 minutes at 20 s a run.
     - minor
     - The trip deck saves only what it measures, stops at VDD 1.12 V and
       limits its step by count; CI logs the time per trip run.
     - CI log
   * - 8
     - 100 us ramp: the trip is read where RESET_N crosses VDD/2, so the
       comparator and output delay (2 us typical, 5 us over corners) raises
       the trip by 26 to 66 mV, while the model's inputs hold only the
       dividers' lag and its agreement is checked on the 1 ms ramp alone.
     - serious
     - The model must take the comparator-to-RESET_N delay from block
       transients at each corner, and be compared with the transistors on the
       100 us and 10 us ramps as well as the 1 ms ramp.
     - model bench (model/bench.py), rows model_agreement, model_ramp_100us,
       model_ramp_10us and model_ramp_30us (a ramp that is not fitted), all
       met at the locked corners

Changes after the review
------------------------

The comparator's NMOS loads carry a cross-coupled pair of half the diode size.
A current-mirror load alone gave a swing of only 0.77 of VDD for a 10 mV input
at the fast corner, 105 C, 0.75 V, because the 10 mV split the tail current by
only 1.25 to 1 there. The pair doubles the load's gain with a positive-feedback
loop gain near 0.5, well short of latching. It was checked by simulation only:
a DC sweep up and down gave the same crossing within 0.001 mV at four corners,
and the start-up bench gave a swing of at least 0.867 over 45 crossings of
process, resistor corner and temperature (design notes, comparator). The case
that a reviewer would work, a loop gain pushed to 1 by mismatch of the pair
against the diodes, is the risk to watch; with one unit against two it needs a
50 % mismatch.

Second round
------------

After the first whole-detector runs on the schematic, the revised plan was
read again by one reviewer who had the specification, the plan, the locked
rows, the tool notes and the first-cut circuits, working by reading and hand
calculation. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 30 9 34 23

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 9
     - ss with low resistance at 1.08 V: trip 1.040 to 1.081 V and 40 mV of
       drift. ff with high resistance at 1.08 V: 0.737 to 0.773 V and 37 mV.
       The locked slow and fast corners pair the two shifts so that they
       cancel.
     - serious
     - A second locked configuration, okepor_crossings, holds the
       specification's rows at the two crossings. A row that the analysis and
       three recorded attempts show out of reach stays unmet in the pending
       list with its best figure.
     - ``signoff/okepor_crossings.toml`` in CI
   * - 10
     - The slope of vp - vn at the crossing has a ceiling near 3.3 V/V at
       27 C (kN·gm1/ID1 near 4, kP·gm2/ID2 near 4.7), so the plan's budget of
       the crossed spread cannot close by slope alone.
     - fatal for the budget
     - Every budget divides by the local slope. The threshold weights (about
       1/kN and 1/kP) are the lever left; the hand budget and three attempts
       decide what is in reach.
     - hand budget and attempts in the design notes (Trip spread at the
       crossings); the crossing rows
   * - 11
     - ss with low resistance, 1.08 V, 105 C: the trip rises to within a few
       millivolts of the supply, so a row run only at -40 C hides the worst
       case.
     - serious
     - Crossing rows taken at one supply run at -40 and 105 C.
     - function, reset_held, release, hysteresis and comparator_startup rows
       of okepor_crossings
   * - 12
     - 'timestep too small' at the release or assertion in some mismatch runs
       of trip and hyst; abstol and cshunt had been chosen until one sample
       set finished.
     - serious
     - Options chosen on a sample set removed; the cause found at the named
       node and moment and mended there (design notes, Timestep too small at
       the release).
     - trip and hyst benches with 30 samples at the five corners
   * - 13
     - M1 (0.5/17.5 um) and M2 (0.7/15 um) are longer than the 10 um for
       which the kit's lv MOS model is stated to be valid.
     - serious
     - Series stacks of two in-range devices with one gate, characterised
       again and the dividers retuned on the trip.
     - ``make devices``; drift bench at the five corners
   * - 14
     - Once every row simulates the extracted netlist, a fault patched into
       the schematic alone changes nothing that is simulated.
     - serious
     - A circuit fault is the same slip in the schematic and in the layout
       script, with a build step that redraws the GDS. The R3 slip, rhigh of
       the same resistance at 27 C, fails the drift row and the model's drift.
     - ``[[fault]]`` entries of okepor.toml (hysteresis switch, R3 as rhigh
       on drift and model_drift, input pair stacked AABB) and
       okepor_layout.toml (input pair finger rewired)
   * - 15
     - The kit's LU.b check passes an N+ active with any part within 20 um of
       a tie, though its far end may lie much farther.
     - serious
     - ``layout/lu_check.py`` measures LU.b point by point. The wide-metal
       spacing rules are judged by the kit's deck inside signoff's drc and
       measured again by ``layout/wide_spacing.py``, which takes the run of a
       jogged neighbour whole.
     - latchup and wide_spacing rows of okepor.toml;
       ``tests/test_lu_check.py``, ``tests/test_wide_spacing.py``

Third round
-----------

The landed design was read again after a clean-clone CI run with an empty
HOME, with one reviewer on the drawn core and runs at corners that the
configurations do not hold. The findings below are those of the drawn core
and its sign-off. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 30 9 34 23

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 16
     - Clean clone, ``bash .ci/run``: the faults check builds its copies side
       by side, and the kit's PCell library writes every device module to
       one fixed name in the system temp folder and deletes it after import.
       One ``make layout`` died with FileNotFoundError, one fault was not
       caught, and okepor ended SIGNOFF FAIL.
     - serious
     - Every KLayout run of the Makefile has a TMPDIR of its own under the
       copy's build/tmp (design notes, Copies of the layout racing on one
       temp file).
     - ``signoff run signoff/okepor.toml --only faults`` in two fresh clean
       clones, one after the other; CI
   * - 17a
     - The input pair drawn A A B B passes LVS, with its centroids 6.76 um
       apart, and mismatch sampling carries no position, so the common
       centroid was not checked at all.
     - serious
     - layout/matching_check.py reads the placed devices and their gate nets
       from the GDS and prints the pair's centroid distance, its dummies and
       its rotation, and the gate dividers' centroids.
     - pair_centroid, pair_dummies and pair_rotation rows of okepor.toml;
       the pair_aabb fault; ``tests/test_matching_check.py``
   * - 17b
     - The start-up bench included the comparator's schematic, so the drawn
       comparator's 8.35, 4.10 and 26.8 fF of wiring never met the
       comparator_startup row (smallest margin 0.867 at fast_rhigh, 105 C).
     - serious
     - The start-up bench is a command bench that forces the taps inside the
       extracted core through 100 ohm and loads the comparator with the drawn
       Schmitt trigger (design notes, Comparator start-up on the drawn core).
     - comparator_startup at the three locked and both crossing corners,
       extracted; ``tests/test_startup_bench.py``
   * - 18
     - The specification asks for the wide-line spacing to be measured by a
       script of the project's own as well. Only LU.b had one, and its bench
       sat in the analog configuration, which drops the figure of a command
       that reads no netlist, so it stood as a 'tool:' row.
     - minor
     - layout/wide_spacing.py with tests, and the lu and wide benches with
       no cell in signoff/okepor.toml (kind models), which judges them.
     - latchup and wide_spacing rows of okepor.toml; the 'tool:' row is gone
       from signoff/pending
   * - 20a
     - Nominal schematic runs at fast stopped with 'timestep too small' at
       node vdd at 0.632 ms in trip, drift, release, hyst and function.
     - minor
     - Found to be one KLU solve at the Schmitt trigger's regeneration (the
       sparse solver passes the same 7902 time points and goes on). Every
       bench now feeds the pin through the 10 ohm line with 100 pF of domain
       decoupling, which the bare 46 fF pin lacked (design notes, Nominal
       schematic runs that stopped at fast).
     - every bench nominal at typical, slow and fast on the schematic and on
       the extracted core; the sample sets of CI
   * - 20b
     - The drawn core was 21575 um², with 5301 um² over 1 um from any shape,
       4531 um² of it in one void beside the Schmitt trigger's column.
     - minor
     - Core re-planned with the transistor columns and RT under the gate
       dividers and R3 and R6 at the edges: 15546 um², 1320 um² over 1 um
       from any shape. The area row is the drawn figure plus 5 %.
     - area row of okepor_layout.toml (16300 um²)
   * - 20c
     - The committed picture of the core showed two M1 and two M2 devices
       where the core has eight and four, and nothing compared it with the
       GDS.
     - minor
     - ``make layout-png`` renders the picture into build/png with a fixed
       line width, oversampling and resolution; ``make layout-doc`` copies
       it to doc.
     - the rebuilt check of okepor_layout.toml

Brown-out output
----------------

The plan's brown-out output was reviewed before it was sized, by reading and
hand calculation against the built reset path. The first idea, a second tap
part-way up R3, was dropped. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 30 9 34 23

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 21
     - Slow corner, -40 and 105 C, with the brown-out threshold on a tap of
       R3: the tap sits over the crossing by (1-f)·R3·ID1/S and S falls
       from 3.65 to 2.02 from cold to hot, so the threshold rises about
       74 mV to about 1.086 V, over the 1.07 V row, and M1 is in triode
       there.
     - fatal
     - A divider of its own, okepor_bdiv (M3, rhigh gate divider, rppd load
       R7), compared with vp, with the crossing's tilt tuned to zero at
       each corner. The sweep of the provisional divider gave 36.7 to
       38.7 mV of drift, the kept one 8.2 to 9.2 mV (design notes,
       Brown-out divider).
     - ``make bdiv`` at the three locked corners and both crossings, -40,
       27 and 105 C; bod_drift and bod_rise rows
   * - 22
     - Typical, a tap at 0.9 of R3: when MH closes at the release the tap
       drops about 90 mV, past the brown-out comparator's threshold, so
       bod_n releases one delay after RESET_N and the brown-out threshold
       lies under the rising trip.
     - serious
     - okepor_bdiv is a divider that MH does not touch. The trip bench
       takes the falling brown-out threshold on the way down after the
       release, with MH closed, and the rising trip of the same run.
     - bod_margin (30 samples, locked corners), bod_order
   * - 23
     - MH closed at both brown-out edges and a comparator with no
       hysteresis of its own: a 1 ms ramp reads 10 to 16 mV of lag as
       hysteresis, and a slow sag with a few millivolts of ripple toggles
       bod_n.
     - serious
     - MB, driven from the brown-out Schmitt trigger's output bod, shorts
       RB, two of the 72 units of M3's gate divider (20.5 to 23.8 mV, DC).
     - bod_hyst on the slope of the 10 ms ramp; bod_ripple with 5 mV of
       seeded ripple; the bod_switch_from_reset fault
   * - 24
     - Typical, 1.2 V: 1.894 uA plus a second comparator plus a 1 uA
       divider is 3.1 to 3.24 uA against 3.0 uA.
     - serious
     - okepor_bdiv draws 0.47 uA at 1.2 V, 27 C, typical.
     - supply_current_total
   * - 25
     - ss with low resistance: the rising trip reaches 1.05 V, so a
       brown-out threshold 30 mV over it lies inside the rated range.
     - serious
     - The brown-out rows also run at both crossings. bod_rise gates
       there and misses (the threshold follows the rising trip's corner
       shift), and bod_margin is printed. bod_n is held low while rst is
       high, so the order of the outputs holds at every corner.
     - bod_rise and bod_margin in okepor_crossings.toml; the three
       recorded attempts (design notes, Brown-out divider)
   * - 26
     - Extracted core, 0.132 V/ms: 15.2 fF from rst into vp flips the
       comparator back, so RESET_N toggles twice.
     - serious
     - Taps on the channel's lowest tracks under vss, and no switching
       track beside a tap.
     - release_edges, assert_edges, -40 to 105 C
   * - 27
     - Documents: hysteresis and release delay quoted from the 1.32 V/ms
       ramp without saying so.
     - minor
     - Each quote names the ramp, and the datasheet also gives the
       hysteresis at 0.132 V/ms.
     - edges bench, release_v and assert_v
