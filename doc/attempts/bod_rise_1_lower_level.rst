Brown-out rising threshold, attempt 1: the whole threshold lowered
==================================================================

The row is bod_rise of signoff/okepor_crossings.toml at slow_rlow, where the
kept okepor_bdiv puts the rising brown-out threshold at 1.1042 / 1.1306 /
1.1530 V (-40 / 27 / 105 C, DC), over the 1.07 V limit before the ramp's lag
of about 8 mV and about 5 mV of 3 sigma. This attempt lowers the threshold
at every corner by raising k3, as far as the fast corner's margin over the
reset trip allows, and then past it, to see where slow_rlow lands.

Change
------

R9 was lengthened with the sweep's --gate factor, which moves the threshold
by about 8 mV per percent of k3. A shorter R7 (--load) moves it along the
same line and was not run separately.

.. list-table:: netlist sizes
   :header-rows: 1

   * - Part
     - Before (kept)
     - Attempt 1a
     - Attempt 1b
   * - M3
     - 8 x sg13_lv_nmos 1.5/8.75 um
     - unchanged
     - unchanged
   * - RB, R8, R9 (rhigh 0.5/40 um units)
     - 2, 38, 32
     - 2, 38, 32 of 40.7 um
     - 2, 38, 32 of 47.8 um
   * - k3 at typical, 27 C
     - 0.444
     - 0.449
     - 0.488
   * - R7
     - 58 units of rppd 0.5/100 um
     - unchanged
     - unchanged

What the budget allows
----------------------

The fast corner (ff, bcs) and slow_rlow (ss, bcs) share the resistor and
capacitor corners and differ only in the transistors. The fast corner's DC
margin must stay at about 50 mV so that 30 mV holds after the ramp's lag and
3 sigma, which puts its rising threshold at least 0.897 / 0.903 / 0.902 V
with the reset trip and the hysteresis as they are. slow_rlow must stay
under about 1.057 V. The brown-out threshold may therefore spread by
160 / 155 / 156 mV from fast to slow_rlow. It spreads by 201 / 219 / 244 mV,
more than the reset trip's own 185 / 201 / 220 mV between the same corners,
because both follow the MOS corners through vp and a single NMOS stack. A
shift of the level moves both ends together and cannot close a spread.

Runs
----

Every figure is from the schematic, DC, run on 2026-12-25 with::

    python3 design/bdiv.py sweep --crossed
    python3 design/bdiv.py sweep --crossed --gate 1.01
    python3 design/bdiv.py sweep --crossed --gate 1.02
    python3 design/bdiv.py sweep --crossed --gate 1.05
    python3 design/bdiv.py sweep --crossed --gate 1.1

.. list-table:: rising threshold at -40 / 27 / 105 C (V) and drift (mV), DC
   :header-rows: 1

   * - Corner
     - Before (kept)
     - Attempt 1a (--gate 1.01)
     - Attempt 1b (--gate 1.1)
   * - typical
     - 0.9727 / 0.9809 / 0.9777, 8.2
     - 0.9652 / 0.9729 / 0.9693, 7.7
     - 0.8999 / 0.9041 / 0.9001, 4.2
   * - slow
     - 1.0420 / 1.0512 / 1.0491, 9.2
     - 1.0343 / 1.0430 / 1.0405, 8.7
     - 0.9674 / 0.9722 / 0.9676, 4.8
   * - fast
     - 0.9033 / 0.9116 / 0.9087, 8.3
     - 0.8960 / 0.9038 / 0.9006, 7.8
     - 0.8329 / 0.8376 / 0.8361, 4.7
   * - slow_rlow
     - 1.1042 / 1.1306 / 1.1530, 48.8
     - 1.0958 / 1.1215 / 1.1434, 47.6
     - 1.0228 / 1.0434 / 1.0611, 38.3
   * - fast_rhigh
     - 0.8464 / 0.8390 / 0.8133, 33.1
     - 0.8397 / 0.8320 / 0.8063, 33.4
     - 0.7824 / 0.7727 / 0.7508, 31.6

.. list-table:: falling threshold less the reset trip at -40 / 27 / 105 C (mV), DC
   :header-rows: 1

   * - Corner
     - Before (kept)
     - Attempt 1a (--gate 1.01)
     - Attempt 1b (--gate 1.1)
   * - typical
     - 60.2 / 63.3 / 62.9
     - 52.8 / 55.4 / 54.8
     - -11.1 / -11.4 / -10.2
   * - slow
     - 63.3 / 66.8 / 68.3
     - 55.7 / 58.7 / 60.0
     - -10.1 / -10.6 / -9.9
   * - fast
     - 56.5 / 59.0 / 57.1
     - 49.3 / 51.5 / 49.5
     - -12.1 / -12.0 / -10.5
   * - slow_rlow
     - 69.0 / 73.6 / 77.0
     - 60.7 / 64.7 / 67.5
     - -10.8 / -11.6 / -11.3
   * - fast_rhigh
     - 51.3 / 52.8 / 49.1
     - 44.8 / 46.0 / 42.5
     - -11.3 / -11.0 / -9.0

The hysteresis stays at 20 to 24 mV at the locked corners in 1a and 17 to
21 mV in 1b. Between them, --gate 1.02 gives 1.1338 V at slow_rlow with a
fast margin of 42.1 mV, and --gate 1.05 gives 1.1057 V with 20.9 mV.

Outcome
-------

The slow_rlow threshold falls by about 1.3 mV for each millivolt taken off
the fast corner's margin. At the fast corner's floor of about 50 mV
(attempt 1a) slow_rlow still reaches 1.1434 V. Only attempt 1b comes near
the limit, at 1.0611 V, still over the 1.057 V that the ramp and 3 sigma
leave, and there the falling brown-out threshold lies 10 to 12 mV under the
reset trip at every corner, so bod_margin fails at all three locked corners.
bod_rise stays unmet at slow_rlow and the design keeps k3 at 0.444.
