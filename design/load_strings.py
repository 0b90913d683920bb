"""R3 as drawn (rppd) and as the planted rhigh fault draws it, string against string."""

import sys

import kit

UNITS = 44
TEMPERATURES = (-40.0, 27.0, 105.0)
STRINGS = {"rppd": "w=0.5u l=100u", "rhigh": "w=0.8u l=26.85u"}

DECK = """* {kind} string of {units} units
{header}
vtop top 0 dc 1
{units_lines}
.control
op
let resistance = -1/i(vtop)
print resistance
.endc
.end
"""


def string_lines(kind, size):
    nodes = ["top"] + [f"n{index}" for index in range(1, UNITS)] + ["0"]
    return "\n".join(f"xr{index} {nodes[index]} {nodes[index + 1]} 0 {kind} {size}" for index in range(UNITS))


def measure(kind, celsius):
    corner = kit.Corner("typical", temp=celsius)
    deck = DECK.format(kind=kind, units=UNITS, header=kit.header(corner), units_lines=string_lines(kind, STRINGS[kind]))
    values = kit.figures(kit.run(deck))
    if "resistance" not in values:
        raise kit.SimulationError(f"the {kind} string deck printed no resistance")
    return values["resistance"]


def main():
    ohms = {(kind, celsius): measure(kind, celsius) for kind in STRINGS for celsius in TEMPERATURES}

    print(f"{'string':6} {'unit':16} " + " ".join(f"{celsius:>8.0f} C" for celsius in TEMPERATURES) + "  TC ppm/K")
    for kind, size in STRINGS.items():
        values = [ohms[kind, celsius] / 1e6 for celsius in TEMPERATURES]
        slope = (values[-1] - values[0]) / (TEMPERATURES[-1] - TEMPERATURES[0]) / values[1] * 1e6
        print(f"{kind:6} {size:16} " + " ".join(f"{value:8.4f} M" for value in values) + f"  {slope:8.0f}")

    ratio = ohms["rhigh", 27.0] / ohms["rppd", 27.0]
    print(f"rhigh over rppd at 27 C = {ratio:.5f}")
    return 0 if abs(ratio - 1) < 0.01 else 1


if __name__ == "__main__":
    sys.exit(main())
