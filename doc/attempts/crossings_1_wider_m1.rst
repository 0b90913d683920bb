Crossing rows, attempt 1: a wider M1
====================================

The crossing rows are rise_trip and drift of signoff/okepor_crossings.toml
(slow_rlow and fast_rhigh). The budget of the trip shift at the crossings
(design notes, Trip spread at the crossings) puts M1's threshold first, with
a weight a/(kN·S) of about 1.7. This attempt attacks that term.

Change
------

M1 became four 1/8.75 um devices in series (1/35 um in all) in place of two
0.5/8.75 um devices (0.5/17.5 um). W/L and the current at the trip stay the
same and the gate area grows from 8.75 to 35 um². The flat gate of the wider
stack is 9 mV lower, so the dividers were retuned on the trip with the
divider sweep (scratch decks on design/divider.py, not kept) until the
typical drift was near 5 mV again.

.. list-table:: netlist sizes
   :header-rows: 1

   * - Part
     - Before (base)
     - Attempt 1
   * - M1
     - 2 x sg13_lv_nmos 0.5/8.75 um
     - 4 x sg13_lv_nmos 1/8.75 um
   * - M2
     - 2 x sg13_lv_pmos 0.7/7.5 um
     - unchanged
   * - RH, R1, R2 (kN)
     - 2, 22, 24 (0.500)
     - unchanged
   * - R3
     - 39 units of rppd 0.5/100 um
     - 41 units
   * - R4, R5 (kP)
     - 35, 11 (0.761)
     - 34, 11 (0.756)
   * - R6, RT
     - 22, 27
     - unchanged

What the budget expected
------------------------

``make budget`` (2026-12-24) gives the corner weight of M1's threshold as
84.4 mV for the 0.5/17.5 um stack and 73.2 mV for a 1/35 um stack, 13 % less,
because the kit's corner sections shift the threshold of a narrow device more.
On an NMOS threshold term of 71 to 77 mV at slow_rlow and 73 to 82 mV at
fast_rhigh, that is about 10 mV off each crossing and about 20 mV off the
spread of the two.

Runs
----

Every figure is from the extracted core of the attempt (``make layout``,
LVS passed with ``signoff run signoff/okepor_layout.toml --only lvs``), run on
2026-12-24 with::

    signoff sim signoff/okepor.toml trip --corner C --samples 0 --at temp=-40,27,105
    signoff sim signoff/okepor.toml drift --corner C --samples 0
    signoff sim signoff/okepor_crossings.toml trip --corner C --samples 0 --at temp=-40,27,105
    signoff sim signoff/okepor_crossings.toml drift --corner C --samples 0

.. list-table:: nominal trip at -40 / 27 / 105 C (V) and drift (mV), extracted
   :header-rows: 1

   * - Corner
     - Before (base)
     - Attempt 1
   * - typical
     - 0.9088 / 0.9120 / 0.9071, 4.86
     - 0.9024 / 0.9070 / 0.9044, 4.56
   * - slow
     - 0.9920 / 0.9962 / 0.9924, 4.25
     - 0.9761 / 0.9810 / 0.9782, 5.03
   * - fast
     - 0.8239 / 0.8265 / 0.8231, 3.40
     - 0.8286 / 0.8332 / 0.8319, 5.32
   * - slow_rlow
     - 1.0475 / 1.0681 / 1.0869, 39.4
     - 1.0292 / 1.0506 / 1.0703, 41.1
   * - fast_rhigh
     - 0.7736 / 0.7617 / 0.7384, 35.2
     - 0.7800 / 0.7700 / 0.7484, 31.6
   * - Spread of the crossings (mV)
     - 349
     - 322

Result
------

The spread (highest slow_rlow trip less lowest fast_rhigh trip) fell by
27 mV, a little more than the budget's 20 mV. The slow_rlow trip still
reaches 1.0703 V at 105 C and the fast_rhigh trip 0.7484 V, both outside
0.78 to 1.02 V before any mismatch, and the crossing drift stays at 32 to
41 mV against 25 mV. Both crossing rows remain unmet. The locked corners
stay inside every row.
