#!/usr/bin/env python3
"""Thresholds and crowbar current of okepor_schmitt, and the edges of okepor_buf into the reset line."""

import re
import sys
from concurrent.futures import ThreadPoolExecutor

import kit

SUPPLIES = (0.6, 0.9, 1.32)
EDGE_SUPPLY = 0.9
HOLD = 5e-6
RAMP = 20e-6
STEPS = 40000
WORKERS = 2

# pass limits, as fractions of vdd unless named otherwise
LEVEL = 0.1
THRESHOLD_LOW = 0.2
THRESHOLD_HIGH = 0.8
HYSTERESIS_MIN = 0.05
PEAK_MAX_UA = 5.0
LEAK_MAX_NA = 5.0
EDGE_MAX_NS = 1000.0


def deck(corner, vdd):
    stop = 3 * HOLD + 2 * RAMP
    step = stop / STEPS
    falling = 2 * HOLD + RAMP
    return f"""okepor_schmitt and okepor_buf, {corner.name}, vdd {vdd} V
{kit.header(corner)}
{kit.circuit("okepor_schmitt")}
{kit.circuit("okepor_buf")}

* supply through a small series resistance, one ammeter per cell
vsupply supply 0 {vdd}
rsupply supply vdd 100
vschmitt vdd vdd_schmitt 0
vbuffer vdd vdd_buffer 0

* triangle from a weak source, as the comparator output drives it
* thresholds are read on the gate because the source resistance lags the drive
vdrive drive 0 pwl(0 0 {HOLD} 0 {HOLD + RAMP} {vdd} {falling} {vdd} {falling + RAMP} 0 {stop} 0)
rdrive drive in 1meg

xschmitt vdd_schmitt 0 in rst okepor_schmitt
xbuffer vdd_buffer 0 rst reset_n okepor_buf

* hysteresis switch gate and wiring on rst, the reset line on reset_n
xgate rst 0 cparasitic c=5f
xline reset_n 0 cparasitic c=1p

.save v(in) v(rst) v(reset_n) i(vschmitt) i(vbuffer)
.tran {step} {stop} 0 {step}

.meas tran vih find v(in) when v(rst)={vdd / 2} fall=1
.meas tran vil find v(in) when v(rst)={vdd / 2} rise=1
.meas tran ipeak max i(vschmitt) from={HOLD} to={stop}
.meas tran leak_low avg par('i(vschmitt)+i(vbuffer)') from={HOLD / 2} to={HOLD}
.meas tran leak_high avg par('i(vschmitt)+i(vbuffer)') from={HOLD + RAMP + HOLD / 2} to={falling}
.meas tran rst_low_in find v(rst) at={HOLD}
.meas tran rst_high_in find v(rst) at={falling}
.meas tran out_low_in find v(reset_n) at={HOLD}
.meas tran out_high_in find v(reset_n) at={falling}
.meas tran edge_rise_first when v(reset_n)={vdd / 2} rise=1
.meas tran edge_rise_last when v(reset_n)={vdd / 2} rise=last
.meas tran edge_fall_first when v(reset_n)={vdd / 2} fall=1
.meas tran edge_fall_last when v(reset_n)={vdd / 2} fall=last
.meas tran rise_start when v(reset_n)={0.1 * vdd} rise=1
.meas tran rise_end when v(reset_n)={0.9 * vdd} rise=1
.meas tran fall_start when v(reset_n)={0.9 * vdd} fall=1
.meas tran fall_end when v(reset_n)={0.1 * vdd} fall=1
.end
"""


def measures(text):
    """Values of the .meas lines, which ngspice may follow with the time or window."""
    number = r"[-+]?[\d.]+(?:[eE][-+]?\d+)?"
    pattern = rf"^\s*([a-z_]\w*)\s*=\s*({number})(?:\s+(?:at|from|to)\s*=\s*{number})*\s*$"
    lines = re.findall(pattern, text, re.M)
    return {name: float(value) for name, value in lines}


def characterise(case):
    corner, vdd = case
    folder = kit.ROOT / "build/char/schmitt" / f"{corner.name}_{vdd:.2f}".replace(".", "p")
    try:
        return corner, vdd, measures(kit.run(deck(corner, vdd), folder)), None
    except kit.SimulationError as error:
        return corner, vdd, {}, str(error).splitlines()[0]


def judge(corner, vdd, found):
    """Return the row of figures and the list of failed measures."""
    needed = ("vih", "vil", "ipeak", "leak_low", "leak_high", "rst_low_in", "rst_high_in",
              "out_low_in", "out_high_in", "edge_rise_first", "edge_rise_last", "edge_fall_first",
              "edge_fall_last", "rise_start", "rise_end", "fall_start", "fall_end")
    missing = [name for name in needed if name not in found]
    if missing:
        return None, [f"no result for {', '.join(missing)}"]

    row = {
        "vih": found["vih"],
        "vil": found["vil"],
        "hysteresis": found["vih"] - found["vil"],
        "ipeak": found["ipeak"] * 1e6,
        "held": found["out_low_in"] * 1e6,
        "leak": max(found["leak_low"], found["leak_high"]) * 1e9,
        "rise": (found["rise_end"] - found["rise_start"]) * 1e9,
        "fall": (found["fall_end"] - found["fall_start"]) * 1e9,
    }
    failures = []
    if found["rst_low_in"] < (1 - LEVEL) * vdd:
        failures.append(f"rst {found['rst_low_in']:.3f} V with the input low")
    if found["rst_high_in"] > LEVEL * vdd:
        failures.append(f"rst {found['rst_high_in']:.3f} V with the input high")
    if found["out_low_in"] > LEVEL * vdd:
        failures.append(f"reset_n {found['out_low_in']:.3f} V while reset is asserted")
    if found["out_high_in"] < (1 - LEVEL) * vdd:
        failures.append(f"reset_n {found['out_high_in']:.3f} V after release")
    single_rise = found["edge_rise_last"] == found["edge_rise_first"]
    single_fall = found["edge_fall_last"] == found["edge_fall_first"]
    if not (single_rise and single_fall):
        failures.append("reset_n switched more than once on an input edge")
    if row["vil"] < THRESHOLD_LOW * vdd:
        failures.append(f"falling threshold {row['vil']:.3f} V")
    if row["vih"] > THRESHOLD_HIGH * vdd:
        failures.append(f"rising threshold {row['vih']:.3f} V")
    if row["hysteresis"] < HYSTERESIS_MIN * vdd:
        failures.append(f"hysteresis {row['hysteresis'] * 1e3:.0f} mV")
    if row["ipeak"] > PEAK_MAX_UA:
        failures.append(f"peak current {row['ipeak']:.2f} uA")
    if corner is kit.TYPICAL and row["leak"] > LEAK_MAX_NA:
        failures.append(f"leakage {row['leak']:.2f} nA")
    if vdd == EDGE_SUPPLY and max(row["rise"], row["fall"]) > EDGE_MAX_NS:
        failures.append(f"reset_n edges {row['rise']:.0f} and {row['fall']:.0f} ns")
    return row, failures


def main():
    cases = [(corner, vdd) for corner in kit.CORNERS.values() for vdd in SUPPLIES]
    with ThreadPoolExecutor(WORKERS) as pool:
        results = list(pool.map(characterise, cases))

    print(f"{'corner':8} {'vdd V':>6} {'vih V':>7} {'vil V':>7} {'hyst mV':>8} {'peak uA':>8} "
          f"{'held uV':>8} {'leak nA':>8} {'rise ns':>8} {'fall ns':>8}")
    problems = []
    for corner, vdd, found, error in results:
        row, failures = judge(corner, vdd, found)
        if error:
            failures = [error]
        if row is None:
            print(f"{corner.name:8} {vdd:6.2f}  no result")
        else:
            edges = f"{row['rise']:8.1f} {row['fall']:8.1f}" if vdd == EDGE_SUPPLY else f"{'':8} {'':8}"
            print(f"{corner.name:8} {vdd:6.2f} {row['vih']:7.3f} {row['vil']:7.3f} "
                  f"{row['hysteresis'] * 1e3:8.0f} {row['ipeak']:8.2f} {row['held']:8.1f} "
                  f"{row['leak']:8.3f} {edges}")
        problems += [f"{corner.name} {vdd} V: {failure}" for failure in failures]

    for problem in problems:
        print(f"FAIL {problem}")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
