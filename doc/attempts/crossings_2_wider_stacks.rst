Crossing rows, attempt 2: M1 and M2 wider still
===============================================

The crossing rows are rise_trip and drift of signoff/okepor_crossings.toml
(slow_rlow and fast_rhigh). Attempt 1 (a 1 um wide M1) took 27 mV off the
spread of the crossings. This attempt carries the same lever further on M1
and applies it to M2, whose threshold is the third term of the budget
(design notes, Trip spread at the crossings).

Change
------

M1 became eight 2/8.75 um devices in series (2/70 um, 140 um²) and M2 four
1.4/7.5 um devices in series (1.4/30 um, 42 um²), each at the W/L of the
base design. The flat gate of the NMOS stack is 18 mV lower than the base's,
so the NMOS gate divider and both loads were retuned on the trip with the
divider sweep (scratch decks on design/divider.py, not kept).

.. list-table:: netlist sizes
   :header-rows: 1

   * - Part
     - Before (attempt 1)
     - Attempt 2
   * - M1
     - 4 x sg13_lv_nmos 1/8.75 um
     - 8 x sg13_lv_nmos 2/8.75 um
   * - M2
     - 2 x sg13_lv_pmos 0.7/7.5 um
     - 4 x sg13_lv_pmos 1.4/7.5 um
   * - RH, R1, R2 (kN)
     - 2, 22, 24 (0.500)
     - 2, 23, 24 (0.490)
   * - R3
     - 41 units of rppd 0.5/100 um
     - 44 units
   * - R4, R5 (kP)
     - 34, 11 (0.756)
     - 37, 11 (0.771)
   * - R6, RT
     - 22, 27
     - unchanged

What the budget expected
------------------------

``make budget`` (2026-12-24) gives a corner weight of 67.6 mV for the
2/70 um NMOS stack against 84.4 mV for the base's 0.5/17.5 um, 20 % less, and
68.8 mV for the 1.4/30 um PMOS stack against 72.0 mV, 4 % less. On the NMOS
and PMOS threshold terms of the base that is about 35 mV off the spread of
the two crossings against the base, about 15 mV more than attempt 1.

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
     - Before (attempt 1)
     - Attempt 2
   * - typical
     - 0.9024 / 0.9070 / 0.9044, 4.56
     - 0.8990 / 0.9022 / 0.8982, 4.06
   * - slow
     - 0.9761 / 0.9810 / 0.9782, 5.03
     - 0.9665 / 0.9695 / 0.9644, 5.07
   * - fast
     - 0.8286 / 0.8332 / 0.8319, 5.32
     - 0.8325 / 0.8368 / 0.8348, 4.72
   * - slow_rlow
     - 1.0292 / 1.0506 / 1.0703, 41.1
     - 1.0177 / 1.0373 / 1.0547, 36.9
   * - fast_rhigh
     - 0.7800 / 0.7700 / 0.7484, 31.6
     - 0.7855 / 0.7750 / 0.7525, 33.0
   * - Spread of the crossings (mV)
     - 322
     - 302

``make divider`` on the same netlists gives a lowest slope of 1.47 V/V
(base 1.43) and M1's VDS - VDsat at fast, 105 C of -81 mV (base -46 mV).

Result
------

Against the base the spread fell by 47 mV, somewhat more than the 35 mV of
the budget, and against attempt 1 by 20 mV. The locked slow and fast trips
moved 27 and 9 mV further inside the window. The crossing drift stays at 33
to 37 mV, because it is the change of the whole shift over temperature and
the shift fell by only about 14 %. The slow_rlow trip reaches 1.0547 V at
105 C and the fast_rhigh trip 0.7525 V, so both crossing rows remain unmet.
This attempt is the kept design.
