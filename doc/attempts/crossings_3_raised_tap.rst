Crossing rows, attempt 3: the trip carried more on the PMOS tap
===============================================================

The crossing rows are rise_trip and drift of signoff/okepor_crossings.toml
(slow_rlow and fast_rhigh). With the wider stacks of attempt 2, M1's
threshold still weighs about 1/kN in the trip and M2's about 1/kP. This
attempt raises the crossing so that a larger share of the trip voltage sits
on the PMOS tap, whose threshold weighs less, and so that M1 returns to
saturation at fast, 105 C.

Change
------

R3 and R6 were changed to raise the tap from 0.29 to 0.39 V at typical, and
the gate dividers were retuned on the trip with the divider sweep (scratch
decks on design/divider.py, not kept). M1 and M2 stay as in attempt 2.

.. list-table:: netlist sizes
   :header-rows: 1

   * - Part
     - Before (attempt 2)
     - Attempt 3
   * - M1
     - 8 x sg13_lv_nmos 2/8.75 um
     - unchanged
   * - M2
     - 4 x sg13_lv_pmos 1.4/7.5 um
     - unchanged
   * - RH, R1, R2 (kN)
     - 2, 23, 24 (0.490)
     - 2, 23, 23 (0.479)
   * - R3
     - 44 units of rppd 0.5/100 um
     - 38 units
   * - R4, R5 (kP)
     - 37, 11 (0.771)
     - 38, 11 (0.776)
   * - R6
     - 22 units of rppd 0.5/100 um
     - 28 units
   * - RT
     - 27
     - unchanged

What the budget expected
------------------------

Little. The slope is S = kN·(gm1/ID1)·(Vt - tap) + kP·(gm2/ID2)·tap - 1, and
kP·gm2/ID2 (about 4.7 at 27 C) exceeds kN·gm1/ID1 (about 4), so moving trip
voltage onto the PMOS tap raises S about as much as it lowers the NMOS share
of the threshold terms. The threshold terms tend to
(a·dVTn/kN + b·d|VTp|/kP)/(a + b), which hardly moves. The design notes
(Ceilings) expect a saturated M1 at fast, 105 C to need the tap about 60 mV
higher.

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
     - Before (attempt 2)
     - Attempt 3
   * - typical
     - 0.8990 / 0.9022 / 0.8982, 4.06
     - 0.9107 / 0.9153 / 0.9076, 7.75
   * - slow
     - 0.9665 / 0.9695 / 0.9644, 5.07
     - 0.9776 / 0.9820 / 0.9754, 6.60
   * - fast
     - 0.8325 / 0.8368 / 0.8348, 4.72
     - 0.8440 / 0.8494 / 0.8411, 8.24
   * - slow_rlow
     - 1.0177 / 1.0373 / 1.0547, 36.9
     - 1.0296 / 1.0507 / 1.0658, 36.3
   * - fast_rhigh
     - 0.7855 / 0.7750 / 0.7525, 33.0
     - 0.7959 / 0.7865 / 0.7581, 37.7
   * - Spread of the crossings (mV)
     - 302
     - 308

``make divider`` on the same netlists gives a lowest slope of 1.75 V/V
(attempt 2: 1.47), M1's VDS - VDsat at fast, 105 C of +5 mV (attempt 2:
-81 mV), a lowest tap of 0.359 V at fast, 105 C and a highest tap of 0.453 V
at slow, -40 C, where the comparator still resolves.

Result
------

The tap moved as intended and M1 is saturated at every locked corner, but
the spread of the crossings stayed where it was (308 against 302 mV), as the
budget expected, and the typical drift rose from 4.1 to 7.8 mV. Both
crossing rows remain unmet. The design went back to attempt 2.
