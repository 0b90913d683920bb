# okepor

okepor is a power-on reset macro for the 1.2 V core domain of a sensor-hub chip on IHP SG13G2. RESET_N is held low while the supply rises and is released at a rising trip near 0.90 V. At the locked corners the trip lies between 0.827 and 0.975 V with 3 sigma of mismatch and moves by less than 6 mV from -40 to 105 C on the extracted core, with no reference, no bias input and no trim, and the whole macro draws 2.7 uA at 1.2 V (`signoff run signoff/okepor.toml` in the whole CI run of 2026-12-25, extracted). It asserts RESET_N again at a falling trip 40 to 52 mV lower on a 1.32 V/ms ramp (same run), and less far under it on a slower supply (datasheet, Electrical characteristics). A brown-out output bod_n is released at a second threshold, 0.906 to 1.065 V with 3 sigma, at least 36 mV over the rising trip of the same sample and 24 to 25 mV above its own falling threshold, and it drifts by less than 9 mV (same run). Where the transistor and resistor corners cross (slow transistors with low resistance, fast with high), the trip spreads from 0.746 to 1.061 V with 3 sigma and drifts by 33 to 37 mV, and the brown-out threshold reaches 1.164 V (`signoff run signoff/okepor_crossings.toml`, same CI run, extracted), outside the specification's 0.78 to 1.02 V and 25 mV and the project's own 1.07 V. Those three rows stand as out of reach without a reference or trim, with their analysis and three recorded attempts each (Results).

The trip is the supply at which the taps of two transistor dividers cross. The NMOS divider's tap vn falls as VDD rises and the PMOS divider's tap vp rises. Each divider's key transistor sits near its zero-temperature-coefficient bias when VDD is at the trip, so the crossing stays put over temperature. The principle is that of "Design of Temperature-Compensated Power-Up Detector" (section V), with the load resistors' temperature coefficient added to its equations.

The brown-out output bod_n has a third divider of the same kind, okepor_bdiv, whose tap vb is compared with vp by a second comparator. bod_n is asserted while VDD lies under a brown-out threshold above the rising trip and below the rated minimum of 1.08 V, so that the system learns that VDD has left its rated range while its logic still runs. On a falling supply bod_n falls before RESET_N, and on a rising one it rises after it, because a NOR holds bod_n low while rst is high. por is RESET_N inverted, for logic that wants an active-high reset.

```
              +--------------------- rst (hyst) <-------------------+
              v                                                     |
          +--------+   vn    +----------+  out  +---------+  rst    |   +-----+
  vdd --->|  ndiv  |-------->| inn      |------>| schmitt |---------+-->| buf |--+--> reset_n
          +--------+         |   comp   |       +---------+         |   +-----+  |    (1 pF)
          +--------+   vp    |          |                           |   +-----+  |
  vdd --->|  pdiv  |---+---->| inp      |                           |   | buf |<-+
          +--------+   |     +----------+                           |   +-----+--> por (1 pF)
                       |     +----------+  bout +---------+  bod    +-->+-----+
                       +---->| inp      |------>| schmitt |------+----->| nor |----> bod_n
          +--------+   vb    |   comp   |       +---------+      |     +-----+     (1 pF)
  vdd --->|  bdiv  |-------->| inn      |                        |
          +--------+         +----------+                        |
              ^                                                  |
              +--------------------- bod (hyst) <----------------+
```

| Cell | Ports | Contents |
|---|---|---|
| okepor_ndiv | vdd vss hyst vn | rhigh gate divider (R1 with hysteresis segment RH, R2), M1 a stack of eight sg13_lv_nmos 2/8.75 um, rppd load R3, hysteresis switch MH |
| okepor_pdiv | vdd vss vp | rhigh gate divider (R4, R5), M2 a stack of four sg13_lv_pmos 1.4/7.5 um, rppd load R6 |
| okepor_bdiv | vdd vss hyst vb | rhigh gate divider (R8 with hysteresis segment RB, R9), M3 a stack of eight sg13_lv_nmos 1.5/8.75 um, rppd load R7, hysteresis switch MB |
| okepor_comp | vdd vss inp inn out | PMOS pair with an rhigh tail resistor, NMOS diode loads with a half-size cross-coupled pair, mirrored rail-to-rail output; one for each path |
| okepor_schmitt | vdd vss in out | six-transistor Schmitt inverter; its output (rst, bod) is high while its path is asserted; one for each path |
| okepor_buf | vdd vss in out | inverter that drives a 1 pF line; the reset line, and por from reset_n |
| okepor_nor | vdd vss a b out | two-input NOR that drives bod_n, low while bod or rst is high |
| okepor | vdd vss reset_n por bod_n | top cell, drawn as one layout cell (see Layout) |

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | core supply, 1.08 to 1.32 V rated, ramped from 0 |
| reset_n | output | low while VDD is under the rising trip, and again under the falling trip |
| por | output | RESET_N inverted |
| bod_n | output | low while VDD is under the brown-out threshold, and whenever reset_n is low |

## Results

okepor is signed off from the netlist extracted from its drawn core (capacitance only) in three configurations: signoff/okepor.toml (the locked corners typical, slow and fast, the trip model, the brown-out rows and the project's own checks of the GDS), signoff/okepor_crossings.toml (slow transistors with low resistance, slow_rlow, and fast with high, fast_rhigh, both at 1.08 V) and signoff/okepor_layout.toml (DRC, LVS, area, function, picture and LEF abstract of the drawn core). The start-up bench drives the drawn reset comparator inside the extracted core, with its taps forced through 100 ohm and the drawn Schmitt trigger as its load. Every bench feeds the core from a 10 ohm supply line with 100 pF of domain decoupling at the pin and loads reset_n, por and bod_n with 1 pF each. `make test` prints every row of each run, and the CI log holds the figures of the last whole run. The datasheet, [doc/datasheet.rst](doc/datasheet.rst), gives the electrical characteristics with their runs.

The figures below come from the whole CI run of 2026-12-25 (`bash .ci/run` on a clean clone with an empty HOME), extracted. Trips and brown-out thresholds are the mean and 3 sigma of 30 samples over -40, 27 and 105 C, and a range gives the lowest and highest of those. The schematic columns of the earlier core are not repeated for the core with the brown-out path.

| Row | Limit | Typical | Slow | Fast |
|---|---|---|---|---|
| Rising trip, 3 sigma | 0.78 to 1.02 V | 0.8920 to 0.9074 V | 0.9582 to 0.9748 V | 0.8274 to 0.8419 V |
| Drift, -40 to 105 C | 25 mV (10 mV stretch at typical) | 4.04 mV | 5.07 mV | 4.73 mV |
| Release after the 1.32 V/ms trip, 100 us ramp | 10 us | 3.73 us | 5.16 us | 2.86 us |
| Hysteresis, 1.32 V/ms ramp (smaller on a slower supply) | 15 to 60 mV | 47.6 mV | 51.9 mV | 40.3 mV |
| RESET_N over VDD, 0.6 V to 30 mV under the trip | 0.2 | 8.2e-07 | 7.7e-07 | 5.3e-05 |
| Supply current, 1.2 V, 27 C, whole macro | 6 uA (2.5 uA stretch, missed) | 2.708 uA |  |  |
| Function, ramp up and down | 1 | 1 | 1 | 1 |
| Comparator start-up, 0.75 V, 10 mV | 0.8 | 0.950 | 0.976 | 0.880 |
| Model trip against the extracted transistors, 1 ms ramp | 8 mV | 0.47 mV | 0.56 mV | 0.52 mV |
| Model, 100 us ramp (own row) | 8 mV | 0.61 mV | 0.59 mV | 0.47 mV |
| Model, 10 us ramp (own row) | 8 mV | 0.79 mV | 0.88 mV | 0.51 mV |
| Model, 30 us ramp, not fitted (own row) | 8 mV | 4.85 mV | 4.16 mV | 3.81 mV |
| Model drift, 1 ms ramp (own row) | 25 mV | 4.09 mV | 5.11 mV | 4.53 mV |
| Brown-out dips to 0.65 V, over the trip and to 1.0 V (own row) | 1 | 1 | 1 | 1 |
| Lowest VDD with RESET_N under 0.2 VDD, 1 ms ramp (own row) | 0.25 V | 0 | 0 | 0.166 V |
| Same, 100 us ramp (own row) | 0.25 V | 0 | 0 | 0.220 V |
| Brown-out rising threshold, 3 sigma (own row) | 1.07 V | 0.9771 to 0.9929 V | 1.0486 to 1.0646 V | 0.9059 to 0.9223 V |
| Brown-out margin over the rising trip, mean less 3 sigma (own row) | 30 mV | 37.7 mV | 37.5 mV | 36.7 mV |
| Brown-out drift (own row) | 25 mV | 7.20 mV | 7.67 mV | 8.07 mV |
| Brown-out hysteresis, 10 ms slope (own row) | 15 to 40 mV | 25.1 mV | 25.0 mV | 24.5 mV |
| bod_n edges each way with 5 mV of ripple (own row) | exactly 1 | 1 | 1 | 1 |
| bod_n response, 100 us falling ramp (own row) | 10 us | 4.36 us | 5.19 us | 3.42 us |
| Order of bod_n, RESET_N and por (own row) | 1 | 1 | 1 | 1 |
| Whole macro's current, 1.2 V, 27 C (own row) | 3.0 uA | 2.708 uA |  |  |
| RESET_N edges each way, trips crossed at 0.132 V/ms, -40 to 105 C (own rows) | exactly 1 | 1 | 1 | 1 |

The model is fitted to block runs at -40, 27 and 105 C on the 10 us, 100 us and 1 ms ramps. Its 1 ms row also holds 0 and 70 C, which are not fitted, and the 30 us ramp is fitted at no temperature. The datasheet gives the fitted and unfitted errors apart, and the model's trip sigma beside that of the trip bench's samples, and the design notes (Trip model) give its parts and the five recorded attempts against the 10 us ramp.

The whole macro's current includes the brown-out divider (0.47 uA at 1.2 V, 27 C, typical, `make bdiv` of 2026-12-25, schematic) and the second comparator, so the specification's 2.5 uA stretch row is missed, while its 6 uA row and the own 3.0 uA row are met. The reset path alone drew 1.894 uA in the whole CI run of the core before the brown-out path (extracted). signoff/pending lists the stretch with its figure.

At the crossings of transistor and resistor corners the rising trip and the drift miss their rows. The hand budget of the spread is in the design notes (Trip spread at the crossings), each of the three recorded attempts has its own record in doc/attempts, and both rows stand in signoff/pending as out of reach with their best figures. The brown-out threshold follows the rising trip's corner shift, so at slow_rlow it lies over 1.07 V, inside the rated range, and bod_rise misses there too; three more recorded attempts (doc/attempts, design notes Brown-out divider) show it out of reach with a divider of this kind. bod_margin is printed only at the crossings. Every other row of that configuration is met there.

| Row | Limit | slow_rlow | fast_rhigh |
|---|---|---|---|
| Rising trip, mean, -40 / 27 / 105 C | 0.78 to 1.02 V | 1.0175 / 1.0371 / 1.0544 V | 0.7854 / 0.7748 / 0.7523 V |
| Rising trip, 3 sigma, worst | 0.78 to 1.02 V | 1.0609 V, missed | 0.7464 V, missed |
| Drift | 25 mV | 37.0 mV, missed | 33.0 mV, missed |
| Comparator start-up, -40 / 105 C | 0.8 | 0.975 / 0.909 | 0.975 / 0.867 |
| Brown-out rising threshold, mean, -40 / 27 / 105 C (own row) | 1.07 V | 1.1111 / 1.1365 / 1.1584 V | 0.8566 / 0.8479 / 0.8211 V |
| Brown-out rising threshold, 3 sigma, worst (own row) | 1.07 V | 1.1639 V, missed | 0.8604 V |
| Brown-out margin, mean less 3 sigma, worst (printed) | 30 mV | 49.4 mV | 23.5 mV |
| RESET_N edges each way, trips crossed at 0.132 V/ms, -40 to 105 C (own rows) | exactly 1 | 1 | 1 |

Six planted faults guard okepor.toml and one guards okepor_layout.toml, and signoff's faults check applies each to a copy of the project. tests/faults/hysteresis_switch.patch drives the hysteresis switch from reset_n instead of rst in the schematic and the layout script alike, and fails the hysteresis row on the extracted netlist (-16.07 to -12.29 mV). tests/faults/bod_switch_from_reset.patch drives the brown-out switch MB from rst instead of bod in both views, so that MB closes at the reset release and the brown-out path loses its hysteresis, and fails the bod_hyst row (2.52 to 3.27 mV against 24.5 to 25.1 mV without it). tests/faults/r3_rhigh.patch draws the load R3 as rhigh of the same resistance at 27 C in place of rppd, in both views, and fails the drift row (64.10 to 113.17 mV against 4.04 to 5.07 mV without it) and, in a second entry, the drift of the model's static crossing (model_static_drift, 65.42 to 113.53 mV). tests/faults/pair_aabb.patch stacks the reset path's input pair A A B B in the layout script alone, which LVS passes, and fails the pair_centroid row (6.76 um against 0.1 um). tests/faults/pair_finger_rewired.patch wires one finger of that pair to the other side in the layout script alone, and fails LVS. tests/faults/model_hysteresis_sign.patch adds the hysteresis to the rising trip in the behavioural model instead of taking it away, and its entry runs `make sv`, whose testbench must print okepor_tb: FAIL (19 of 98732 checks failed on a patched copy outside CI, 2026-12-25). In the whole CI run of 2026-12-25 signoff's faults check caught 6 of 6 faults of okepor.toml and the one of okepor_layout.toml.

okepor has no digital logic, so there is no logic bench, flow or logic fault.

The open items, with their reasons, are in signoff/pending, which CI prints. The whole CI run (`bash .ci/run` in a clean clone beside the project with an empty HOME, 2026-12-25) took 1660 s on 8 cores and ended SIGNOFF PASS on okepor.toml and okepor_layout.toml and SIGNOFF OPEN on okepor_crossings.toml, where only the three pending rows (rise_trip, drift and bod_rise) are open. Its trip bench ran 270 samples at 11.54 s a run on average, 18.34 s the longest and 3116 s in all.

## Layout

![okepor core](doc/okepor_layout.png)

The whole detector is drawn by one KLayout script, layout/okepor_layout.py, as one cell okepor that holds nothing but instances of the kit's PCells (library SG13_dev), one for each device of the netlists, and Metal1 and Metal2 wires. `make layout` writes build/gds/okepor.gds. The reset path takes the right half of the core and the brown-out path the left half, drawn as its mirror image. The load resistors R7 and R3 run the full height of the core side by side in the middle, mirrored about their common edge, and R6 runs it at the right edge. The gate dividers sit along the top, the NMOS and PMOS ones side by side and mirrored about the lanes between them, and the brown-out one at the left. The transistor columns and the two RT strings stand under the gate dividers. The dividers' lower taps drop onto a band of Metal1 tracks under each half's gate-divider rows, and every device reaches a short channel of Metal1 buses along the bottom edge through Metal2 tracks and drops. The taps vn, vb and vp take the channel's lowest tracks, with vss over them and rst between vss and vdd, and in the transistor columns no switching net's Metal2 track runs beside a tap's, so no net that swings rail to rail runs beside a tap. `make layout` stops where a switching bus of the channel would run along a tap's without a supply bus between them. `make coupling` prints the extracted wiring capacitance from each such net into each tap and gate-divider node, at most 0.12 fF (2026-12-25). The pins vdd, vss, reset_n and por are Metal2 at the bottom edge under the reset Schmitt trigger, and bod_n under the NOR. The nets vn, vp, vb, out, bout, rst and bod carry Metal2 labels so that the extracted netlist keeps their names.

| Part | Drawn as |
|---|---|
| R7, R3 | a row of 0.5 x 100 um rppd bars each, side by side over the full height, R7 mirrored so that the two vdd ends face each other |
| R6 | a row of 0.5 x 100 um rppd bars at the right edge over the full height |
| RH, R1, R2 | one row of 0.5 x 40 um rhigh bars, R2 spread evenly among RH and R1, at the top over M1 and RT |
| R4, R5 | one row of rhigh bars, R5 spread evenly among R4, mirrored about the lanes between the two gate dividers, at the top over the comparator and the Schmitt column |
| RB, R8, R9 | one row of rhigh bars, R9 spread evenly among RB and R8, mirrored, at the top of the brown-out half with its lanes at the left edge |
| RT | one row for each comparator, under its half's gate dividers, the brown-out one mirrored |
| xmp1a, xmp2a, xmp2b, xmp1b | 10/2 um PMOS stacked A B B A in one NWell on the comparator's tail, with a dummy at each end and well ties at both ends, the same in both comparators |
| NMOS loads | one column for each comparator in the order xmn3a xmn1a xmx1 xmn2a xmn4 xmn2b xmx2 xmn1b xmn3b, under the PMOS mirror |
| M1, M3 | series stacks xm1a to xm1h beside R3 and xm3a to xm3h beside R7, gates joined on Metal2 |
| M2 | series stack xm2a to xm2d on top of the Schmitt trigger, buffer and por inverter column |
| xmh, xmb | each in its own NWell, xmh above M1 with its gate on rst, xmb above M3 with its gate on bod |
| Brown-out Schmitt trigger | on top of the brown-out input pair |
| NOR | above M3, its PMOS in xmb's NWell |

Every row has one dummy bar at each end, tied to vss, and no bar is bent, so each PCell's l is the netlist's. The netlists list every drawn dummy with its terminals shorted (the rhigh strings' xrd and xdummy ends, the rppd rows' xrd_3 and xrd_4, and the pair's xmpd1 and xmpd2). The unit counts, the key device stacks and the brown-out divider's unit length are constants at the top of the script and must equal the netlists, and a change of one constant redraws its row. A brown-out unit longer than the others lifts that divider above the rppd rows rather than into the columns under it. Every NMOS group holds its own substrate ties (ptap1), and every PMOS NWell has an ntap1 of 1 x 1 um.

`make layout-png` renders the picture above into build/png/okepor_layout.png with layout/okepor_png.py, and `make layout-doc` copies it to doc/ for committing. The rebuilt check of signoff/okepor_layout.toml compares the committed picture with the one rendered in the run.

The whole CI run of 2026-12-25 (`signoff run signoff/okepor_layout.toml` and the GDS rows of `signoff run signoff/okepor.toml`) gives:

| Check | Result |
|---|---|
| DRC, the kit's deck | no violation |
| LVS | every device and the 5 ports match |
| Area, bounding box of okepor | 29582 um², 283.73 by 104.26 um (the project's own row, at most 31000 um²) |
| Wiring capacitance, extracted | 3170 fF |
| Picture against the GDS (rebuilt) | equal |
| LEF abstract (lef) | 283.73 by 104.26 um, 5 pins, no metal outside a PIN or OBS |
| LEF against the GDS (rebuilt) | equal |
| LU.b, layout/lu_check.py | 0 violations |
| Wide-line spacing, layout/wide_spacing.py | 0 violations (21 wide Metal1 shapes, all tap pads, and no wide line on the other metals) |
| Input pairs, layout/matching_check.py | centroids 0.000 um apart, a dummy at each end and one rotation, in both pairs |
| Gate dividers, layout/matching_check.py | RH and R1 against R2 1.686 um, R4 against R5 2.383 um, RB and R8 against R9 1.548 um (printed, no row) |

The specification asks for two kit rules to be measured by scripts of the project's own as well as by the kit's deck, which signoff's drc check runs. layout/lu_check.py measures LU.b point by point: every point of an N+ active outside NWell must lie within 20 um of a substrate tie, where the kit's deck flags an N+ active only when no part of it lies within 20 um of a tie. layout/wide_spacing.py measures the wide-line spacing rules (M1.e, M1.f, Mn.e, Mn.f, TM2.bR) with the kit's thresholds. layout/matching_check.py reads the placed devices with their gate and diffusion nets from the GDS and prints each input pair's centroid distance, its dummies and its rotation, which LVS cannot see, and the centroid distance of each interleaved gate-divider pair. The two pairs share vp, so a finger on vp belongs to the pair whose own fingers (on vn or vb) lie nearest, and each gate divider is named by the net at its key device's drain. The three run as command benches with no cell in signoff/okepor.toml, each row at one corner, and `make lu`, `make wide` and `make matching` run them alone.

## Behavioural model

model/okepor.sv is a SystemVerilog model of the macro for the chip's digital simulation, written by hand. Its ports are those of the layout: vdd and vss are real inputs in volts, and reset_n, por and bod_n are logic outputs. The model releases reset_n a fixed delay after vdd - vss rises through the rising trip, asserts it again at once when the supply falls under the rising trip less the hysteresis, and drives X on every output while the supply lies under the floor, where RESET_N is not defined. A supply that drops back under the rising trip before the delay has passed releases nothing. por is reset_n inverted. bod_n follows the brown-out threshold, its hysteresis and its own release delay in the same way, and is held low while reset_n is low. Compile it with the chip's sources under `iverilog -g2012` and drive vdd from a real variable:

```
real core_supply = 0.0;
okepor power_on_reset (.vdd(core_supply), .vss(0.0), .reset_n(reset_n), .por(por), .bod_n(bod_n));
```

| Parameter | Default | Datasheet range | Unit |
|---|---|---|---|
| RISE_TRIP | 0.9023 | 0.8274 to 0.9748 (RISE_TRIP_MIN, RISE_TRIP_MAX) | V |
| HYSTERESIS | 0.04758 | 0.04029 to 0.05186 (HYSTERESIS_MIN, HYSTERESIS_MAX) | V |
| RELEASE_DELAY | 3.73 | 2.86 to 5.16 (RELEASE_DELAY_MIN, RELEASE_DELAY_MAX) | us |
| FLOOR | 0.1910 | | V |
| BOD_RISE | 0.9885 | 0.9059 to 1.0646 (BOD_RISE_MIN, BOD_RISE_MAX) | V |
| BOD_HYSTERESIS | 0.02508 | 0.02448 to 0.02508 (BOD_HYSTERESIS_MIN, BOD_HYSTERESIS_MAX) | V |
| BOD_RELEASE_DELAY | 3.73 | 2.86 to 5.16 (BOD_RELEASE_DELAY_MIN, BOD_RELEASE_DELAY_MAX) | us |

The defaults are the datasheet's typical figures at 27 C on the extracted core (the rising trip and the brown-out rising threshold from the drift bench, the hysteresis from the hyst bench on the 1 ms ramp, the brown-out hysteresis from the bod_hyst bench on the slope of the 10 ms ramp, the release delay on the 100 us ramp), from the whole CI run of 2026-12-25. The brown-out release delay was not measured; it is taken as the reset path's, whose comparator and Schmitt trigger the brown-out path copies. The floor is the datasheet's typical lowest VDD with RESET_N under 0.2 VDD, the highest at the typical corner over the 10 ms, 1 ms and 100 us ramps at -40 and 105 C (0.1910 V, 1 ms ramp at 105 C, the `signoff sim` commands of `make characterise` run on the present core on 2026-12-25). The ranges are the datasheet's minimum and maximum at the locked corners, the thresholds with 3 sigma of mismatch, and the model warns at time zero when a figure is set outside its range. The crossings reach further (datasheet, Deviations and open items), and a simulation of them must set RISE_TRIP and BOD_RISE itself, which the model accepts with a warning.

The model leaves out the supply current, the lag of the dividers and the comparators, which changes with the ramp rate and which the model replaces by one delay taken on the 100 us ramp, mismatch, temperature, noise, the outputs' edges and drive strength, and any delay of an assertion (bod_n falls up to a few us after VDD crosses the brown-out falling threshold, datasheet). A logic net on vdd is converted to a real silently, with X and Z bits read as 0, and an unconnected vdd reads 0 V, so reset_n stays X (design notes, Views for integration).

model/okepor_tb.sv checks the model as delivered and at the ends of its ranges, on ramps of 1 ms, 100 us and 10 us, a dip under the falling trip, a dip between the two trips, a dip under the brown-out threshold and over the rising trip, a slow sag and rise through the brown-out thresholds with 5 mV of ripple, a supply held 30 mV under the trip, a spike over the trip far shorter than the delay, a supply under the floor, and a supply that is up at time zero. It checks at every change that por is reset_n inverted and that bod_n is low whenever reset_n is low, fails on any X or Z on an output above the floor and ends with a line okepor_tb: PASS or okepor_tb: FAIL. `make sv` runs it (okepor_tb: PASS, 98431 checks, 2026-12-25, Icarus Verilog 13.0), and `make test` calls it.

## Commands

```
make          # each bench once at the typical corner, and a table of its figures
make test     # the unit tests, signoff run on each configuration in signoff/, the own GDS checks, the model's testbench, then signoff/pending
```

`make layout` draws the core into build/gds/okepor.gds, `make layout-png` renders build/png/okepor_layout.png from it and `make layout-doc` copies that picture to doc/.

`make lef` writes the LEF abstract build/lef/okepor.lef from the GDS with layout/okepor_lef.py. lef/okepor.lef is its committed copy, which signoff's lef check judges against the layout and its rebuilt check compares with a fresh build, so after a change of the layout build/lef/okepor.lef is copied to lef/. `make sv` runs the behavioural model's testbench in Icarus Verilog.

`make antenna` and `make density` run the kit's antenna and density decks on the drawn core with the kit's run_drc.py, on one thread, into build/antenna and build/density. Neither is part of `make test`, and their results are in the design notes (Views for integration).

`make char` repeats the characterisation runs that doc/design_notes.rst records (resistors, transistor thresholds, the divider sweep, rhigh against rppd loads, the Schmitt trigger, the brown-out divider sweep), and `make size` prints the first-cut sizing from design/size.py. `make bdiv` sweeps the brown-out crossing of vp and vb at the locked corners and both crossings (design/bdiv.py, whose ramp and current modes run the whole okepor schematic).

`make budget` splits the trip's shift at the crossings of the corners into its terms (design notes, Trip spread at the crossings), and `make steps` measures the Schmitt trigger's regeneration time on the extracted core, which bounds the benches' time step (design notes, Timestep too small at the release).

`make datasheet RUN="..."` draws doc/trip_temperature.png, doc/trip_ramp.png and doc/brownout.png with doc/plots.py from the model and brownout records of the last `signoff run signoff/okepor.toml` (build/signoff/okepor/spec), and prints RUN under each plot, which must name that run. The trip curves come from model/trip_model.py. Other folders can be given with the script's --models and --brownout options.

`make characterise` runs the datasheet's benches on the extracted core with `signoff sim` at each corner (lowest VDD with RESET_N valid on ramps of 10 ms, 1 ms and 100 us, supply current over supply and temperature, RESET_N's drive and the brown-out dip search) and writes their logs to build/characterise. Its figures are in the design notes (Datasheet characterisation) and the datasheet. `python3 doc/sigma_table.py` prints the model's trip sigma beside that of the trip bench's samples from the spec folder of the last `signoff run signoff/okepor.toml`.

The trip model, model/trip_model.py, is fitted at each corner by the model bench of signoff/okepor.toml (model/bench.py), which runs the block sweeps and transients on the extracted core and compares the model with the whole detector. `signoff sim signoff/okepor.toml model --corner typical` runs it alone in about four minutes, and the model_static bench runs only its static part.

`make lu`, `make wide` and `make matching` run the project's own checks of the GDS (latch-up rule LU.b, wide-line spacing and drawn matching, see Layout) outside signoff. Each prints its figures as "name = number" and stops with an error on a missing or unreadable GDS or a missing top cell. `make coupling` extracts the core with `signoff extract` and prints, with design/coupling.py, the wiring capacitance from each net that swings rail to rail into each tap and gate-divider node. It gates nothing, and stops with an error on a missing netlist, an unparsable capacitor or a named net that the netlist lacks.

## Tools

| Tool | Use |
|---|---|
| signoff | the project's sign-off. Only a last line of SIGNOFF PASS means signed off; SIGNOFF OPEN means that everything that fails is on signoff/pending. |
| ngspice 45 | every simulation, with the kit's OSDI models |
| KLayout 0.30 | the layout script, its picture, the LEF abstract and the project's own checks of the GDS |
| Icarus Verilog 13 | the behavioural model's testbench (`iverilog -g2012`); CI installs Debian's iverilog package where none is found |
| IHP SG13G2 kit | under PDK_ROOT (ihp-sg13g2) |
| Python 3.11 with pytest | sizing, characterisation scripts and their tests |
| matplotlib | the datasheet plots (doc/plots.py) |

The kit's KLayout DRC deck holds the latch-up rule LU.b and the wide-metal spacing rules (M1.e, Mn.e and the TopMetal2 rules), and signoff's drc check judges the drawn core with that deck. The project measures both rules again with scripts of its own (Layout).

## Why R3 and R6 are rppd

The specification names rhigh for the dividers. The gate dividers, the comparator's tail resistor and the hysteresis segment are rhigh, but the two load resistors R3 and R6 are rppd. The tap of each divider is R·ID, so the load's temperature coefficient must be cancelled by the transistor's. rhigh's is -2100 ppm/K and its sheet moves by ±25 % over the resistor corners, while rppd's is +170 ppm/K within ±10 %. With the gate ratios of the first-cut dividers (single long M1 and M2), `make divider-loads` (design/divider.py loads, on the block schematics, recorded in the design notes under Dividers) gave a drift of 4.5, 5.5 and 2.9 mV at typical, slow and fast with rppd loads, and 138, 105 and 204 mV with rhigh loads of the same resistance. Retuning the gate ratios for rhigh loads cannot centre slow and fast together (doc/design_review.rst, case 1).
