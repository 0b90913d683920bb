Brown-out rising threshold, attempt 3: M3 in strong inversion
=============================================================

The row is bod_rise of signoff/okepor_crossings.toml at slow_rlow, where the
kept okepor_bdiv puts the rising brown-out threshold at 1.1042 / 1.1306 /
1.1530 V (-40 / 27 / 105 C, DC), over the 1.07 V limit. slow_rlow and the
locked fast corner differ only in the transistors, and the threshold spreads
by 201 / 219 / 244 mV between them where about 155 mV is allowed. This
attempt lowers the weight of M3's threshold in that spread.

Change
------

In first order the transistor shift of the threshold is
(a·dVTn/k3 + b·d|VTp|/kP)/S, with a = 1 - dvb/dVDD, b = dvp/dVDD and
S = a + b - 1. M3's gate at 0.444·VDD sits near its threshold, so dVTn/k3
is about 97 mV at slow_rlow. A gate nearer VDD with a longer M3 at the same
current takes the weight towards dVTn itself. k3 was raised with --gate and
M3 made 48 devices of 1.5/8.75 um in series, its width then set with
--width for a typical threshold near 0.99 V, on a scratch copy of
okepor_bdiv. A stack of 8 narrower devices (--gate 1.8 --width 0.16,
0.24 um) was tried first and kept the spread at 198 / 214 / 236 mV, as the
corner sections shift a narrow device's threshold more.

.. list-table:: netlist sizes
   :header-rows: 1

   * - Part
     - Before (kept)
     - Attempt 3
   * - M3
     - 8 x sg13_lv_nmos 1.5/8.75 um
     - 48 x sg13_lv_nmos 1.65/8.75 um
   * - RB, R8 (rhigh 0.5/40 um units)
     - 2, 38
     - unchanged
   * - R9
     - 32 rhigh units of 0.5/40 um
     - 32 rhigh units of 0.5/200 um
   * - k3 at typical, 27 C
     - 0.444
     - 0.760
   * - R7
     - 58 units of rppd 0.5/100 um
     - unchanged

Runs
----

Every figure is from the schematic, DC, run on 2026-12-25. On the kept
netlist::

    python3 design/bdiv.py sweep --crossed
    python3 design/bdiv.py sweep --crossed --gate 1.4,1.8 --width 0.2,0.35,0.5
    python3 design/bdiv.py sweep --crossed --gate 1.8 --width 0.14,0.16
    python3 design/bdiv.py sweep --crossed --gate 1.4 --width 0.28,0.31
    python3 design/bdiv.py sweep --crossed --gate 1.8 --width 0.16

On the 48-device stack, in a scratch copy of okepor_bdiv::

    python3 design/bdiv.py sweep --crossed --gate 1.8 --width 1,1.1
    python3 design/bdiv.py sweep --crossed --gate 1.4 --width 1.75,1.9
    python3 design/bdiv.py sweep --crossed --gate 1.4 --width 1.9
    python3 design/bdiv.py sweep --crossed --gate 1.8 --width 1.1

.. list-table:: rising threshold at -40 / 27 / 105 C (V) and drift (mV), DC
   :header-rows: 1

   * - Corner
     - Before (kept)
     - Attempt 3
   * - typical
     - 0.9727 / 0.9809 / 0.9777, 8.2
     - 0.9028 / 0.9932 / 1.1076, 204.8
   * - slow
     - 1.0420 / 1.0512 / 1.0491, 9.2
     - 0.9379 / 1.0162 / 1.1080, 170.1
   * - fast
     - 0.9033 / 0.9116 / 0.9087, 8.3
     - 0.8786 / 0.9970 / 1.1844, 305.8
   * - slow_rlow
     - 1.1042 / 1.1306 / 1.1530, 48.8
     - 1.0088 / 1.1116 / 1.2395, 230.8
   * - fast_rhigh
     - 0.8464 / 0.8390 / 0.8133, 33.1
     - 0.8155 / 0.9071 / 1.0305, 215.0
   * - slow_rlow less fast
     - 201 / 219 / 244 mV
     - 130 / 115 / 55 mV

.. list-table:: falling threshold less the reset trip at -40 / 27 / 105 C (mV), DC
   :header-rows: 1

   * - Corner
     - Before (kept)
     - Attempt 3
   * - typical
     - 60.2 / 63.3 / 62.9
     - 6.3 / 91.8 / 208.1
   * - slow
     - 63.3 / 66.8 / 68.3
     - -24.0 / 49.2 / 144.6
   * - fast
     - 56.5 / 59.0 / 57.1
     - 46.3 / 157.9 / 341.0
   * - slow_rlow
     - 69.0 / 73.6 / 77.0
     - -8.1 / 73.7 / 182.8
   * - fast_rhigh
     - 51.3 / 52.8 / 49.1
     - 33.1 / 132.7 / 274.6

M3's upper device is 3 to 163 mV into triode at the threshold, the slope
falls to 0.76 at fast, 105 C and the hysteresis to 4.9 to 13.8 mV. Between
the two, k3 0.60 (48 devices 2.85 um wide, --gate 1.4 --width 1.9) gives a
spread of 144 / 137 / 116 mV and a drift of 128 to 211 mV.

Outcome
-------

The spread from fast to slow_rlow shrank as the first-order weights
predict, to 130 mV at -40 C, inside the 155 mV allowed. The threshold now
rises with temperature by 170 to 306 mV, since M3 sits far above its flat
bias, where its current falls as the mobility falls and R7·ID3 no longer
follows vp. Holding the tilt would need a gate drive that rises by about
1.3 mV/K, some 190 mV from -40 to 105 C. An rhigh and rppd mix in the gate
divider, as in attempt 2, would bring with it a resistor-corner term of
about ±80 mV, where the locked slow and fast corners leave about 15 mV. bod_drift,
bod_hyst, bod_margin and bod_rise all fail at the locked corners, and
slow_rlow reaches 1.2395 V at 105 C. bod_rise stays unmet at slow_rlow and
M3 stays as kept.
