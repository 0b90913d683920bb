#!/usr/bin/env python3
"""Writes the tap sweeps of the model tests: straight taps that cross at 0.9 V, and three broken copies."""

from pathlib import Path

HEAD = " v-sweep           v(vn)             v(vp)            "
FOLDER = Path(__file__).resolve().parent


def rows():
    for step in range(41):
        supply = 0.86 + 0.002 * step
        vn = 0.3 - 0.5 * (supply - 0.9)
        vp = vn + 2.5 * (supply - 0.9)
        yield f" {supply:.10e}  {vn:.10e}  {vp:.10e} "


def write(name, lines):
    (FOLDER / name).write_text("\n".join([HEAD] + lines) + "\n")


def main():
    plain = list(rows())
    write("taps.dat", plain)

    garbled = plain[:]
    garbled[5] = garbled[5].replace("e-01", "e-O1", 1)
    write("taps_garbled.dat", garbled)

    short = plain[:]
    short[7] = " ".join(short[7].split()[:2])
    write("taps_short_row.dat", short)

    missing = plain[:]
    parts = missing[9].split()
    parts[2] = "nan"
    missing[9] = "  ".join(parts)
    write("taps_nan.dat", missing)


if __name__ == "__main__":
    main()
