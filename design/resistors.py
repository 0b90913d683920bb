"""rhigh and rppd against temperature and corner, and their thermal noise from .noise."""

import argparse
import math
import sys

import kit

BOLTZMANN = 1.380649e-23
TEMPERATURES = (-40.0, 27.0, 105.0)
UNITS = {"rhigh": "w=0.5u l=40u", "rppd": "w=0.5u l=40u"}

SWEEP = """* {kind} resistance and noise
{header}
ibias 0 top dc 1u ac 1
xr top 0 0 {kind} {size}
.control
op
let resistance = v(top)/1u
print resistance
noise v(top) ibias dec 2 100k 1meg
setplot noise1
let density = mean(onoise_spectrum)
print density
.endc
.end
"""


def resistance(text):
    values = kit.figures(text)
    if "resistance" not in values or "density" not in values:
        raise kit.SimulationError("the resistor deck printed no resistance or noise")
    return values["resistance"], values["density"]


def thermal_density(ohms, celsius):
    """Open-circuit thermal noise density of a resistor, V/sqrt(Hz)."""
    return math.sqrt(4 * BOLTZMANN * (celsius + 273.15) * ohms)


def measure(kind, corner, folder, size=None):
    """Resistance and noise density of one unit, the kind's default one unless size gives w and l."""
    deck = SWEEP.format(kind=kind, header=kit.header(corner), size=size or UNITS[kind])
    return resistance(kit.run(deck, folder))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(kit.ROOT / "build/char/resistors"))
    options = parser.parse_args(argv)

    rows = []
    for kind in UNITS:
        for res in ("typ", "wcs", "bcs"):
            for celsius in TEMPERATURES:
                corner = kit.Corner(f"{res}", "tt", res, "typ", celsius)
                folder = f"{options.out}/{kind}_{res}_{int(celsius)}"
                ohms, noise = measure(kind, corner, folder)
                rows.append((kind, res, celsius, ohms, noise, thermal_density(ohms, celsius)))

    print(f"{'resistor':8} {'res':4} {'temp':>6} {'ohms':>10} {'ohm/sq':>8} {'noise nV/rtHz':>14} {'4kTR nV/rtHz':>13}")
    for kind, res, celsius, ohms, noise, expected in rows:
        squares = 40 / 0.5
        print(f"{kind:8} {res:4} {celsius:6.0f} {ohms:10.1f} {ohms / squares:8.1f} {noise * 1e9:14.2f} {expected * 1e9:13.2f}")

    print()
    print(f"{'resistor':8} {'res':4} {'TC -40..27 ppm/K':>17} {'TC 27..105 ppm/K':>17}")
    for kind in UNITS:
        for res in ("typ", "wcs", "bcs"):
            values = {celsius: ohms for name, corner, celsius, ohms, _, _ in rows if name == kind and corner == res}
            cold = (values[27.0] / values[-40.0] - 1) / 67 * 1e6
            hot = (values[105.0] / values[27.0] - 1) / 78 * 1e6
            print(f"{kind:8} {res:4} {cold:17.0f} {hot:17.0f}")

    bad = [row for row in rows if not 0.7 < row[4] / row[5] < 1.3]
    if bad:
        print(f"noise differs from 4kTR by more than 30 % in {len(bad)} cases", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
