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
