#!/usr/bin/env python3
"""The comparator of the whole okepor core started by a ramp to VDD 0.75 V, resolving 10 mV each way."""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import bench  # noqa: E402
import kit  # noqa: E402

FORCING_OHMS = 100
DIFFERENCE = 10e-3
TOLERANCE = 0.1e-3
WINDOWS = {"vhigh": (50e-6, 60e-6), "vlow": (110e-6, 120e-6), "vcell": (110e-6, 120e-6),
           "dhigh": (50e-6, 60e-6), "dlow": (110e-6, 120e-6)}
SLACK = 0.1e-6

BODY = f"""
* supply ramped to 0.75 V at every corner
vsrc src 0 pwl(0 0 20u 0.75)
rsupply src vdd 10
* domain decoupling at the pin, as in the other benches
cdecouple vdd 0 100p

* taps 10 mV apart about 0.2 V, swapped at 60 us
* They are forced through {FORCING_OHMS} ohm to override the dividers that also drive them. Against the
* dividers' output resistance of about 1 Mohm, the difference moves by 1e-4 of the gap between the taps
* that the dividers alone would set, so by under 75 uV at 0.75 V. dhigh and dlow must hold within 0.1 mV.
vplus plus 0 pwl(0 0.205 60u 0.205 61u 0.195)
vminus minus 0 pwl(0 0.195 60u 0.195 61u 0.205)
rplus plus vp {FORCING_OHMS}
rminus minus vn {FORCING_OHMS}
bdelta delta 0 v=v(vp)-v(vn)

* the drawn Schmitt trigger and buffer load the comparator
xdut vdd 0 reset_n por bod_n vn vp rst out okepor_probe
cload reset_n 0 1p
cpor por 0 1p
cbod bod_n 0 1p

.save v(vdd) v(out) v(delta)
* steps of 50 ns at most, the bound of the fastest regeneration of the Schmitt trigger
.tran 0.1u 120u 0 50n

.meas tran vhigh avg v(out) from=50u to=60u
.meas tran vlow avg v(out) from=110u to=120u
.meas tran vcell avg v(vdd) from=110u to=120u
.meas tran swing param='(vhigh-vlow)/vcell'
.meas tran dhigh avg v(delta) from=50u to=60u
.meas tran dlow avg v(delta) from=110u to=120u"""


def measured(log):
    """The window averages and the swing of a run. A failed run, a value printed twice and a window cut short fail."""
    failed = re.search(r"(?im)^(?:.*\bfailed!|\s*error\b|.*timestep too small|.*simulation\(s\) aborted).*$", log)
    if failed:
        raise bench.BenchError(f"the run failed: {failed[0].strip()}")

    values, number = {}, bench.NUMBER
    for name, (start, stop) in WINDOWS.items():
        found = re.findall(rf"(?im)^\s*{name}\s*=\s*({number})\s+from=\s*({number})\s+to=\s*({number})\s*$", log)
        if len(found) != 1:
            raise bench.BenchError(f"{name} printed {len(found)} times")
        value, first, last = map(float, found[0])
        # ngspice cuts a window at the end of the run without a word, and snaps its ends to time points
        if abs(first - start) > SLACK or abs(last - stop) > SLACK:
            raise bench.BenchError(f"{name} averaged from {first:g} to {last:g} s, not {start:g} to {stop:g} s")
        values[name] = value
    values["swing"] = bench.printed(log, "swing")

    if values["vcell"] < 0.7:
        raise bench.BenchError(f"the supply reached only {values['vcell']:.4f} V")
    expected = (values["vhigh"] - values["vlow"]) / values["vcell"]
    if abs(values["swing"] - expected) > 1e-5:
        raise bench.BenchError(f"swing {values['swing']:g} does not follow from vhigh, vlow and vcell ({expected:g})")
    for name, sign in (("dhigh", 1), ("dlow", -1)):
        if abs(values[name] - sign * DIFFERENCE) > TOLERANCE:
            raise bench.BenchError(f"the taps were {values[name] * 1e3:.4f} mV apart ({name}), "
                                   f"not {sign * DIFFERENCE * 1e3:+g} mV: the forcing did not hold them")
    return values


def main():
    header, netlist, folder = bench.environment()
    simulator = bench.Simulator(folder / "startup", header, bench.probe_netlist(netlist))
    log = simulator.run("startup", simulator.deck("okepor comparator start-up at VDD 0.75 V in the core", BODY))
    values = measured(log)
    print(f"taps {values['dhigh'] * 1e3:+.4f} mV apart before the swap and {values['dlow'] * 1e3:+.4f} mV after")
    print(f"output {values['vhigh']:.5f} V high and {values['vlow']:.5f} V low at VDD {values['vcell']:.5f} V")
    print(f"swing = {values['swing']:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (bench.BenchError, kit.SimulationError, OSError) as error:
        print(f"startup: {error}", file=sys.stderr)
        sys.exit(1)
