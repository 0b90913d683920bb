Brown-out rising threshold, attempt 2: rppd in M3's gate divider
================================================================

The row is bod_rise of signoff/okepor_crossings.toml at slow_rlow, where the
kept okepor_bdiv puts the rising brown-out threshold at 1.1042 / 1.1306 /
1.1530 V (-40 / 27 / 105 C, DC), over the 1.07 V limit. About 60 to 100 mV
of it is the resistor corner, since slow_rlow lies that far over the locked
slow corner (ss, wcs). This attempt makes the gate ratio follow the resistor
corner, so that bcs lowers the threshold.

Change
------

The lower half of R9 was built of rppd instead of rhigh. rhigh moves by
about 25 % over the resistor corners and rppd by about 10 %, so at bcs R8
falls more than R9, k3 rises and M3 draws more current. rhigh falls by about
2300 ppm/K and rppd rises slightly, so k3 also rises with temperature, and
before the retune the threshold fell as it warmed, by 55 to 70 mV of drift.
The tilt was brought back to zero by raising M3's gate (--gate 1.45 on the
rhigh part of R9) and the level by a narrower M3 (--width 0.65), on a
scratch copy of okepor_bdiv.

.. list-table:: netlist sizes
   :header-rows: 1

   * - Part
     - Before (kept)
     - Attempt 2
   * - M3
     - 8 x sg13_lv_nmos 1.5/8.75 um
     - 8 x sg13_lv_nmos 0.975/8.75 um
   * - RB, R8 (rhigh 0.5/40 um units)
     - 2, 38
     - unchanged
   * - R9
     - 32 rhigh units of 0.5/40 um
     - 16 rhigh units of 0.5/70.7 um and 33 rppd units of 0.5/100 um
   * - k3 at typical, -40 / 27 / 105 C
     - 0.444 / 0.444 / 0.444
     - 0.495 / 0.507 / 0.523
   * - R7
     - 58 units of rppd 0.5/100 um
     - unchanged

Runs
----

Every figure is from the schematic, DC, run on 2026-12-25 with the variant
netlist in a scratch copy::

    python3 design/bdiv.py sweep --crossed
    python3 design/bdiv.py sweep --crossed --load 1,1.1,1.2
    python3 design/bdiv.py sweep --crossed --gate 1.15,1.3 --width 0.6,0.8
    python3 design/bdiv.py sweep --crossed --gate 1.45,1.6 --width 0.6,0.65
    python3 design/bdiv.py sweep --crossed --gate 1.45 --width 0.6
    python3 design/bdiv.py sweep --crossed --gate 1.45 --width 0.65

The first command is on the kept netlist, the others on the variant.

.. list-table:: rising threshold at -40 / 27 / 105 C (V) and drift (mV), DC
   :header-rows: 1

   * - Corner
     - Before (kept)
     - Attempt 2
   * - typical
     - 0.9727 / 0.9809 / 0.9777, 8.2
     - 0.9698 / 0.9768 / 0.9716, 7.0
   * - slow
     - 1.0420 / 1.0512 / 1.0491, 9.2
     - 1.0498 / 1.0589 / 1.0549, 9.1
   * - fast
     - 0.9033 / 0.9116 / 0.9087, 8.3
     - 0.8829 / 0.8884 / 0.8860, 5.6
   * - slow_rlow
     - 1.1042 / 1.1306 / 1.1530, 48.8
     - 1.0804 / 1.1002 / 1.1127, 32.4
   * - fast_rhigh
     - 0.8464 / 0.8390 / 0.8133, 33.1
     - 0.8533 / 0.8481 / 0.8262, 27.1

.. list-table:: falling threshold less the reset trip at -40 / 27 / 105 C (mV), DC
   :header-rows: 1

   * - Corner
     - Before (kept)
     - Attempt 2
   * - typical
     - 60.2 / 63.3 / 62.9
     - 59.6 / 62.0 / 61.2
   * - slow
     - 63.3 / 66.8 / 68.3
     - 73.2 / 77.0 / 77.4
   * - fast
     - 56.5 / 59.0 / 57.1
     - 38.7 / 39.5 / 40.9
   * - slow_rlow
     - 69.0 / 73.6 / 77.0
     - 48.2 / 46.9 / 42.6
   * - fast_rhigh
     - 51.3 / 52.8 / 49.1
     - 59.9 / 64.1 / 65.1

The hysteresis is 15.5 to 20.6 mV at the locked corners. With M3 at
--width 0.6 instead the fast margin is 53.6 mV, but slow reaches 1.0789 V
and slow_rlow 1.1406 V.

Outcome
-------

slow_rlow came down by 24 to 40 mV and now lies 31 to 58 mV over slow
instead of 62 to 104 mV, and the crossings' drift fell. The fast corner,
which shares bcs with slow_rlow, came down by 20 to 23 mV, so the spread from
fast to slow_rlow is 197 / 212 / 227 mV against 201 / 219 / 244 mV before,
and the locked slow corner (wcs) went up. With slow held under 1.06 V the
fast margin is 38.7 mV, under the 50 mV that lag and mismatch need, and
slow_rlow still reaches 1.1127 V. Any resistor-corner term moves fast and
slow_rlow together and widens the gap between the locked slow and fast
corners, so it trades one locked row for part of the crossing row. bod_rise
stays unmet at slow_rlow and R9 stays all rhigh.
