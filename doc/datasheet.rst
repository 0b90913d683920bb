okepor power-on reset
=====================

okepor holds RESET_N low while the 1.2 V core supply of an IHP SG13G2 chip
rises, and releases it when VDD crosses a rising trip near 0.90 V. The trip
moves by about 5 mV from -40 to 105 C at each locked process corner, with no
reference, no bias input and no trim, and the macro draws 1.9 uA at 1.2 V.
RESET_N is asserted again when VDD falls about 40 to 51 mV under the rising
trip.

Two dividers set the trip. The NMOS divider's tap vn is VDD less the drop of
M1's drain current in the rppd load R3, so it falls as VDD rises, and the
PMOS divider's tap vp is M2's drain current in the rppd load R6, so it rises.
The rhigh gate dividers bias M1 and M2 at fixed fractions of VDD, and each
key transistor sits near the bias at which its drain current, times its
load, has no temperature coefficient when VDD is at the trip. The taps cross
there, so the crossing stays put over temperature. The principle is that of
"Design of Temperature-Compensated Power-Up Detector" (section V), with the
load resistors' temperature coefficient added to its equations. A
self-biased PMOS-input comparator compares the taps, a Schmitt trigger
squares its slow edge into rst, and an inverter drives RESET_N. While rst is
low (reset released) a PMOS switch shorts a segment of the NMOS gate divider,
which lowers the crossing by the hysteresis.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Layer
     - Shape (um)
     - Description
   * - vdd
     - supply
     - Metal2
     - 118.74, 0 to 119.04, 0.3
     - core supply, 1.08 to 1.32 V in operation
   * - vss
     - ground
     - Metal2
     - 118.14, 0 to 118.44, 0.3
     - ground and substrate
   * - reset_n
     - output
     - Metal2
     - 119.34, 0 to 119.64, 0.3
     - reset, active low, CMOS from an inverter of 1/0.13 um PMOS and
       0.5/0.13 um NMOS; characterised with 1 pF

Each pin is one rectangle at the bottom edge of the core, given by its lower
left and upper right corners from the core's lower left corner, as
lef/okepor.lef states them (``make lef`` of 2026-12-25, judged against the
GDS by ``signoff run signoff/okepor_layout.toml`` of the same day).

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Max
     - Unit
   * - VDD in operation
     - 1.08
     - 1.32
     - V
   * - VDD ramp from 0 to 1.32 V
     - 10 us
     - 10 ms
     -
   * - Junction temperature
     - -40
     - 105
     - C
   * - Load on reset_n
     -
     - 1
     - pF

Operation
---------

.. list-table::
   :header-rows: 1

   * - VDD
     - RESET_N
   * - under about 0.2 V
     - not defined; at fast, 105 C it follows VDD up to 0.11 V and is valid
       from 0.164 V
   * - from the valid level up to the rising trip
     - asserted, under 0.2 VDD (under 5.4e-5 VDD from 0.6 V to 30 mV under
       the trip)
   * - rising through the trip
     - one rising edge, a few microseconds after VDD passes the trip
   * - 1.08 to 1.32 V
     - released, high
   * - falling through the falling trip
     - one falling edge

On a fast ramp the dividers and the comparator lag, so RESET_N is released
above the trip by the ramp rate times their delay (Trip model, below). On a
10 us ramp at typical and slow the release comes at or after the top of the
ramp.

Electrical characteristics
--------------------------

Unless a run is named otherwise, the figures come from ``signoff run
signoff/okepor.toml --only spec,lock`` of 2026-12-25 on the netlist extracted
from the drawn core (capacitance only), at the locked corners typical (tt, typical
resistors, 27 C), slow (ss, high resistance, 1.08 V, -40 C) and fast (ff, low
resistance, 1.32 V, 105 C). Trips are on the 1 ms ramp from 0 to 1.32 V, and
temperature sweeps run from -40 to 105 C at each corner. The crossings are
slow_rlow (ss, low resistance) and fast_rhigh (ff, high resistance), both at
1.08 V, from ``signoff run signoff/okepor_crossings.toml`` of 2026-12-25,
extracted.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
     - Source
   * - Rising trip
     - locked corners, -40 to 105 C, nominal
     - 0.8323
     - 0.9021
     - 0.9693
     - V
     - extracted
   * - Rising trip, 3 sigma mismatch
     - locked corners, -40, 27 and 105 C, mean and 3 sigma of 30 samples
     - 0.8271
     -
     - 0.9749
     - V
     - extracted
   * - Rising trip, 3 sigma mismatch
     - crossings, -40, 27 and 105 C, mean and 3 sigma of 30 samples
     - 0.7468
     -
     - 1.0608
     - V
     - extracted
   * - Trip sigma from mismatch
     - 27 C, locked corners, 30 samples
     - 1.79
     - 1.85
     - 1.89
     - mV
     - extracted
   * - Falling trip
     - typical 27 C, slow -40 C, fast 105 C, 1 ms ramp down
     - 0.7949
     - 0.8549
     - 0.9148
     - V
     - extracted
   * - Falling trip
     - crossings, -40 and 105 C, 1 ms ramp down
     - 0.7111
     -
     - 1.0063
     - V
     - extracted
   * - Hysteresis
     - rising minus falling trip, nominal, locked corners and crossings
     - 39.82
     - 47.18
     - 51.46
     - mV
     - extracted
   * - Drift
     - highest minus lowest rising trip, -40 to 105 C
     - 4.07
     - 4.07
     - 5.09
     - mV
     - extracted
   * - Drift
     - crossings
     - 33.0
     -
     - 37.0
     - mV
     - extracted
   * - Release delay
     - after VDD crosses the rising trip, 100 us ramp
     - 2.79
     - 3.68
     - 5.10
     - us
     - extracted
   * - Release delay
     - crossings, -40 and 105 C
     - 2.70
     -
     - 5.00
     - us
     - extracted
   * - Supply current
     - 1.2 V, 27 C, typical
     -
     - 1.894
     -
     - uA
     - extracted
   * - Lowest VDD with RESET_N valid
     - RESET_N under 0.2 VDD from this VDD up, rising ramp
     -
     - 0
     - 0.164
     - V
     - extracted
   * - Brown-out
     - dip to 0.65 V, 10 us edges, 50 us flat
     - asserted and released once
     -
     -
     -
     - extracted
   * - Brown-out immunity
     - dip to 1.0 V, 10 us edges, 50 us flat
     - no edge
     -
     -
     -
     - extracted
   * - Comparator start-up
     - ramp to VDD 0.75 V, 10 mV input, output swing over VDD
     - 0.880
     -
     - 0.976
     -
     - extracted

The rising trip at 27 C is 0.9021 V at typical, 0.9693 V at slow and
0.8366 V at fast. The falling trip and the hysteresis come from the hyst
bench at each corner's own temperature, nominal. The start-up bench drives
the comparator inside the extracted core, with its taps forced through
100 ohm and the drawn Schmitt trigger as its load. The trip sigma is that of
the trip bench's 30 samples at 27 C. The lowest VDD with RESET_N valid was
read on the first drawing of the core (2026-12-24) and has no bench of its
own yet.

.. list-table:: Rising trip at each corner, nominal, extracted, 1 ms ramp (drift bench of the same run)
   :header-rows: 1

   * - Corner
     - -40 C
     - 0 C
     - 27 C
     - 70 C
     - 105 C
     - Drift
   * - typical
     - 0.8988
     - 0.9013
     - 0.9021
     - 0.9013
     - 0.8980
     - 4.07 mV
   * - slow
     - 0.9663
     - 0.9686
     - 0.9693
     - 0.9681
     - 0.9642
     - 5.09 mV
   * - fast
     - 0.8323
     - 0.8353
     - 0.8366
     - 0.8370
     - 0.8347
     - 4.73 mV

.. image:: trip_temperature.png
   :alt: rising trip against temperature at the locked corners

Trip model
----------

model/trip_model.py predicts the rising trip from block runs of the
extracted core at each corner. It finds the static crossing of the two tap
curves plus the comparator offset, and adds the ramp rate times the lag of
the loaded taps and the comparator-to-RESET_N delay. Lag and delay are
measured on the 10 us, 100 us and 1 ms ramps, and above 1 ms the model
extrapolates. Its trip sigma comes from the spread of the tap difference and
of the offset over 12 seeded mismatch draws at 27 C, divided by the slope of
the tap difference. The noise figure is an estimate from ``.noise``, because
ngspice's devices make no noise in a transient.

.. list-table:: Model against the extracted detector (model bench of the same run)
   :header-rows: 1

   * - Figure
     - Typical
     - Slow
     - Fast
     - Limit
   * - Worst error, 1 ms ramp, five temperatures
     - 0.53 mV
     - 0.56 mV
     - 0.58 mV
     - 8 mV
   * - Worst error, 100 us ramp, -40, 27 and 105 C
     - 0.79 mV
     - 0.68 mV
     - 0.72 mV
     - 8 mV
   * - Worst error, 10 us ramp, -40, 27 and 105 C
     - 8.93 mV
     - 1.01 mV
     - 9.61 mV
     - 8 mV, missed
   * - Drift predicted on the 1 ms ramp
     - 4.13 mV
     - 5.15 mV
     - 4.49 mV
     -
   * - Trip sigma at 27 C
     - 1.79 mV
     - 1.80 mV
     - 1.75 mV
     -
   * - Trip noise at 27 C, rms, estimate from .noise
     - 91 uV
     - 85 uV
     - 83 uV
     -

The model's sigma at typical, 27 C (1.79 mV) lies 3 % under that of the 30
extracted samples of the trip bench (1.85 mV), well inside the uncertainty of
a sigma taken from 30 samples (about ±26 % at 95 %). Noise is integrated from 10 Hz to the corner of the
comparator's delay on the 1 ms ramp, about 50 kHz, and adds under 0.1 mV rms
to the trip.

.. image:: trip_ramp.png
   :alt: rising trip against ramp time from 10 us to 10 ms

Brown-out
---------

.. image:: brownout.png
   :alt: RESET_N on a supply ramp with a deep and a shallow dip, typical

A dip under the falling trip asserts RESET_N, and it is released again once
VDD rises through the rising trip. A dip that stays above the rising trip
leaves RESET_N high. At the crossing fast_rhigh the falling trip is 0.711 V
at 105 C, so a dip must go under that level to be seen at every corner. The
brown-out row runs at the locked corners only.

Layout
------

.. image:: okepor_layout.png
   :alt: layout of the okepor core

The core is one cell drawn from the kit's PCells by layout/okepor_layout.py,
15546 um² (bounding box), with the comparator pair in common centroid, the
gate dividers above the transistors and the load resistors at either side. It
passes the kit's DRC deck and LVS in ``signoff run
signoff/okepor_layout.toml``. The project's own GDS checks in ``signoff run
signoff/okepor.toml`` find no N+ active point over 20 um from a substrate tie
(LU.b), no violation of the wide-line spacing rules, and the centroids of the
input pair's two sides 0.000 um apart, with a dummy at each end and one
rotation. Views: circuits/okepor.spice (schematic netlist, pins vdd vss
reset_n), build/gds/okepor.gds from ``make layout`` (not committed), and the
netlist that signoff extracts from it.

Integration
-----------

okepor is a hard macro of 150.84 x 103.06 um. It uses Metal1 and Metal2
only, and its abstract blocks both metals over the whole core except the
three pins.

Every figure in this datasheet was taken with vdd fed through 10 ohm and
100 pF of decoupling at the pin. The core domain is therefore expected to
give the macro at least 100 pF of decoupling close to its vdd pin. A supply
with less decoupling or more series resistance has not been simulated.

reset_n was characterised with a load of 1 pF, which is also the largest
load allowed (Operating conditions). A larger reset tree must be driven
through a buffer of its own. A lighter load has not been simulated.

The gate dividers hold nodes of several megohms over the substrate along
the top of the core. The macro must be placed away from switching logic and
the substrate currents that it injects, and no safe distance has been
characterised. Because the abstract blocks only Metal1 and Metal2, a router
may cross the core on Metal3 and above. Coupling from such wires into the
divider nodes was not simulated, and a routing blockage over the core
avoids it.

reset_n swings between vss and the core supply (1.08 to 1.32 V in
operation). It must pass through a level shifter to reach any other
voltage domain.

.. list-table:: Views
   :header-rows: 1

   * - View
     - File
     - Made by
   * - Abstract (LEF)
     - lef/okepor.lef
     - ``make lef``, from the drawn core by layout/okepor_lef.py
   * - Behavioural model (SystemVerilog)
     - model/okepor.sv
     - written by hand; its testbench model/okepor_tb.sv runs in Icarus
       Verilog with ``make sv``

The behavioural model drives reset_n from a real-valued supply with this
datasheet's typical rising trip, hysteresis and release delay, and with the
lowest VDD with RESET_N valid as its floor, under which reset_n is X. Its
parameters take the other corners. It leaves out supply current, the lag of
the dividers on fast ramps beyond one fixed delay, mismatch, temperature and
the output's edges and drive.

Deviations and open items
-------------------------

.. list-table::
   :header-rows: 1

   * - Item
     - Reason
   * - R3 and R6 are rppd, not rhigh
     - rhigh's -2300 ppm/K and wide corner spread break the tap compensation;
       with rhigh loads the drift is 105 to 204 mV (design review, case 1)
   * - Rising trip and drift at the crossings
     - slow_rlow reaches 1.0608 V and fast_rhigh 0.7468 V with 3 sigma, and
       the drift is 37.0 and 33.0 mV; the hand budget in the design notes
       (Trip spread at the crossings) and three recorded attempts (doc/attempts)
       show these out of reach without trim
   * - Model on the 10 us ramp
     - 8.93 mV at typical and 9.61 mV at fast against 8 mV; four recorded
       attempts in the design notes (Trip model)
   * - Divider slope and M1 saturation at fast, 105 C
     - design targets, not rows; the slope is 1.47 V/V (1.43 V/V at fs) and
       M1 is 81 mV out of saturation (108 mV at fs), while every row is met

okepor has no digital logic, so there is no logic bench, flow or logic
fault.
