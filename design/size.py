#!/usr/bin/env python3
"""First cut of okepor_ndiv and okepor_pdiv from the zero-temperature-coefficient
equations of "Design of Temperature-Compensated Power-Up Detector", section V."""

import argparse
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

HERE = Path(__file__).resolve().parent
TARGETS = HERE / "size.toml"
DEVICES = HERE / "devices.toml"
KELVIN = 273.15


class InputError(ValueError):
    pass


# quantities with units

UNITS = {
    "voltage": {"V": 1.0, "mV": 1e-3},
    "voltage per kelvin": {"V/K": 1.0, "mV/K": 1e-3},
    "resistance": {"ohm": 1.0, "kohm": 1e3, "Mohm": 1e6},
    "length": {"um": 1e-6, "nm": 1e-9},
    "transconductance": {"A/V2": 1.0, "mA/V2": 1e-3, "uA/V2": 1e-6},
    "temperature coefficient": {"1/K": 1.0, "ppm/K": 1e-6},
    "fraction": {"%": 1e-2},
    "temperature": {"C": None, "K": None},
}
NUMBER = re.compile(r"^\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*(\S*)\s*$")


def lookup(table, path, source):
    value = table
    for part in path.split("."):
        if not isinstance(value, dict) or part not in value:
            raise InputError(f"{source}: {path} is missing")
        value = value[part]
    return value


def check_sign(value, sign, path, source):
    if sign == "positive" and not value > 0:
        raise InputError(f"{source}: {path} must be positive, got {value:g}")
    if sign == "negative" and not value < 0:
        raise InputError(f"{source}: {path} must be negative, got {value:g}")


def quantity(table, path, kind, source, sign=None):
    """The SI value of a 'number unit' string such as '0.45 V'; temperatures in kelvin."""
    text = lookup(table, path, source)
    if not isinstance(text, str):
        raise InputError(f"{source}: {path} must be a number with a unit in quotes, got {text!r}")
    match = NUMBER.match(text)
    if not match:
        raise InputError(f"{source}: {path} is not a number with a unit: {text!r}")
    number, unit = float(match.group(1)), match.group(2)
    units = UNITS[kind]
    if unit not in units:
        raise InputError(f"{source}: {path} needs a {kind} in {', '.join(units)}, got {text!r}")
    if kind == "temperature":
        value = number + KELVIN if unit == "C" else number
        if value <= 0:
            raise InputError(f"{source}: {path} is below absolute zero: {text!r}")
        return value
    value = number * units[unit]
    check_sign(value, sign, path, source)
    return value


def plain_number(table, path, source, sign=None):
    value = lookup(table, path, source)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise InputError(f"{source}: {path} must be a plain number, got {value!r}")
    check_sign(float(value), sign, path, source)
    return float(value)


def read_toml(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except FileNotFoundError as error:
        raise InputError(f"{path} is missing") from error
    except tomllib.TOMLDecodeError as error:
        raise InputError(f"{path} is not valid TOML: {error}") from error


# inputs

@dataclass(frozen=True)
class Device:
    width: float
    length: float
    threshold: float            # VT(T0), negative for the pmos as in the paper
    threshold_tc: float         # alpha_VT in V/K, negative for the nmos, positive for the pmos
    mobility_exponent: float    # alpha_mu
    transconductance: float     # mu(T0)·Cox in A/V²

    @property
    def aspect(self):
        return self.width / self.length

    @property
    def threshold_magnitude_tc(self):
        """d|VT|/dT, negative for both polarities."""
        return self.threshold_tc if self.threshold > 0 else -self.threshold_tc


@dataclass(frozen=True)
class Inputs:
    trip: float
    tap: float
    t0: float
    nmos: Device
    pmos: Device
    load_tc: float
    ndiv_gate_total: float
    pdiv_gate_total: float
    hysteresis_share: float
    rhigh_unit: float
    rppd_unit: float


def read_device(devices, name, polarity, width, length, source):
    measured = (quantity(devices, f"{name}.width", "length", source, "positive"),
                quantity(devices, f"{name}.length", "length", source, "positive"))
    if any(abs(a - b) > 1e-3 * b for a, b in zip(measured, (width, length))):
        raise InputError(f"{source}: {name} was measured at W = {measured[0] * 1e6:g} um, "
                         f"L = {measured[1] * 1e6:g} um, not at the sized geometry; rerun design/devices.py")
    inward = "positive" if polarity == "n" else "negative"
    outward = "negative" if polarity == "n" else "positive"
    return Device(
        width=width,
        length=length,
        threshold=quantity(devices, f"{name}.threshold", "voltage", source, inward),
        threshold_tc=quantity(devices, f"{name}.threshold_tc", "voltage per kelvin", source, outward),
        mobility_exponent=plain_number(devices, f"{name}.mobility_exponent", source, "negative"),
        transconductance=quantity(devices, f"{name}.transconductance", "transconductance", source, "positive"),
    )


def read_unit(devices, name, width, length, source):
    measured = (quantity(devices, f"{name}.width", "length", source, "positive"),
                quantity(devices, f"{name}.length", "length", source, "positive"))
    if any(abs(a - b) > 1e-3 * b for a, b in zip(measured, (width, length))):
        raise InputError(f"{source}: the {name} unit was measured at another geometry; rerun design/devices.py")
    return quantity(devices, f"{name}.unit_resistance", "resistance", source, "positive")


def read_inputs(targets_path=TARGETS, devices_path=DEVICES):
    targets, devices = read_toml(targets_path), read_toml(devices_path)
    ts, ds = str(targets_path), str(devices_path)
    t0 = quantity(targets, "target.reference_temperature", "temperature", ts)
    measured_t0 = quantity(devices, "reference_temperature", "temperature", ds)
    if abs(t0 - measured_t0) > 1e-6:
        raise InputError(f"{ds}: measured at {measured_t0 - KELVIN:g} C, the targets use {t0 - KELVIN:g} C")
    trip = quantity(targets, "target.trip", "voltage", ts, "positive")
    tap = quantity(targets, "target.tap", "voltage", ts, "positive")
    if tap >= trip:
        raise InputError(f"{ts}: target.tap must lie below target.trip")
    size = {key: quantity(targets, f"{key}", "length", ts, "positive")
            for key in ("ndiv.m1_width", "ndiv.m1_length", "pdiv.m2_width", "pdiv.m2_length",
                        "units.rhigh_width", "units.rhigh_length", "units.rppd_width", "units.rppd_length")}
    share = quantity(targets, "ndiv.hysteresis_share", "fraction", ts, "positive")
    if share >= 0.5:
        raise InputError(f"{ts}: ndiv.hysteresis_share must be a small fraction, got {share:g}")
    return Inputs(
        trip=trip,
        tap=tap,
        t0=t0,
        nmos=read_device(devices, "nmos", "n", size["ndiv.m1_width"], size["ndiv.m1_length"], ds),
        pmos=read_device(devices, "pmos", "p", size["pdiv.m2_width"], size["pdiv.m2_length"], ds),
        load_tc=quantity(devices, "rppd.tc1", "temperature coefficient", ds),
        ndiv_gate_total=quantity(targets, "ndiv.gate_total", "resistance", ts, "positive"),
        pdiv_gate_total=quantity(targets, "pdiv.gate_total", "resistance", ts, "positive"),
        hysteresis_share=share,
        rhigh_unit=read_unit(devices, "rhigh", size["units.rhigh_width"], size["units.rhigh_length"], ds),
        rppd_unit=read_unit(devices, "rppd", size["units.rppd_width"], size["units.rppd_length"], ds),
    )


# device law, eq. 8 and 9

def threshold_at(temperature, device, t0):
    return device.threshold + device.threshold_tc * (temperature - t0)


def drain_current(gate_drive, temperature, device, t0):
    """Saturation current for |VGS| = gate_drive, no channel-length modulation."""
    overdrive = gate_drive - abs(threshold_at(temperature, device, t0))
    if overdrive <= 0:
        return 0.0
    mobility = (temperature / t0) ** device.mobility_exponent
    return 0.5 * device.transconductance * mobility * device.aspect * overdrive ** 2


# zero-temperature-coefficient bias

def ztc_overdrive(device, t0, load_tc=0.0):
    """Overdrive at which (1/ID)·dID/dT = -load_tc at T0.

    With alpha_mu = -2 and load_tc = 0 this is -alpha_VTN·T0 for the nmos
    (eq. 11) and alpha_VTP·T0 for the pmos (eq. 13)."""
    return 2 * device.threshold_magnitude_tc / (device.mobility_exponent / t0 + load_tc)


def ztc_gate_drive(device, t0, load_tc=0.0):
    return abs(device.threshold) + ztc_overdrive(device, t0, load_tc)


def ztc_current(device, t0, load_tc=0.0):
    return 0.5 * device.transconductance * device.aspect * ztc_overdrive(device, t0, load_tc) ** 2


def supply_at_ztc_n(r1, r2, nmos, t0, load_tc=0.0):
    """Eq. 11."""
    return (r1 + r2) / r2 * ztc_gate_drive(nmos, t0, load_tc)


def tap_n_at_ztc(r1, r2, r3, nmos, t0, load_tc=0.0):
    """Eq. 12."""
    return supply_at_ztc_n(r1, r2, nmos, t0, load_tc) - r3 * ztc_current(nmos, t0, load_tc)


def supply_at_ztc_p(r4, r5, pmos, t0, load_tc=0.0):
    """Eq. 13."""
    return (r4 + r5) / r4 * ztc_gate_drive(pmos, t0, load_tc)


def tap_p_at_ztc(r6, pmos, t0, load_tc=0.0):
    """Eq. 14."""
    return r6 * ztc_current(pmos, t0, load_tc)


def gate_ratio_n_for_equal_supply(r5_over_r4, nmos, pmos, t0, load_tc=0.0):
    """Eq. 15: R1/R2 that puts both ZTC supplies at one voltage."""
    gate_n = ztc_gate_drive(nmos, t0, load_tc)
    gate_p = ztc_gate_drive(pmos, t0, load_tc)
    return (gate_p - gate_n) / gate_n + r5_over_r4 * gate_p / gate_n


def m1_aspect_for_equal_taps(r1_over_r2, r3, r6, nmos, pmos, t0, load_tc=0.0):
    """Eq. 16: (W/L)1 that makes V_N(ZTC) equal V_P(ZTC)."""
    overdrive_n = ztc_overdrive(nmos, t0, load_tc)
    overdrive_p = ztc_overdrive(pmos, t0, load_tc)
    first = 2 * (1 + r1_over_r2) * ztc_gate_drive(nmos, t0, load_tc) / (r3 * nmos.transconductance * overdrive_n ** 2)
    second = pmos.aspect * r6 / r3 * pmos.transconductance * overdrive_p ** 2 / (nmos.transconductance * overdrive_n ** 2)
    return first - second


# first cut

@dataclass(frozen=True)
class Sizing:
    k_n: float
    k_p: float
    r1: float
    r2: float
    rh: float
    r3: float
    r4: float
    r5: float
    r6: float


def first_cut(inputs):
    """Both dividers at their ZTC bias with the supply at the trip and the taps at the target."""
    t0, tc = inputs.t0, inputs.load_tc
    k_n = ztc_gate_drive(inputs.nmos, t0, tc) / inputs.trip
    k_p = ztc_gate_drive(inputs.pmos, t0, tc) / inputs.trip
    if not (0 < k_n < 1 and 0 < k_p < 1):
        raise InputError(f"no gate divider reaches the ZTC bias at a trip of {inputs.trip:g} V")
    r2 = k_n * inputs.ndiv_gate_total
    r4 = k_p * inputs.pdiv_gate_total
    return Sizing(
        k_n=k_n,
        k_p=k_p,
        r1=inputs.ndiv_gate_total - r2,
        r2=r2,
        rh=inputs.hysteresis_share * inputs.ndiv_gate_total,
        r3=(inputs.trip - inputs.tap) / ztc_current(inputs.nmos, t0, tc),
        r4=r4,
        r5=inputs.pdiv_gate_total - r4,
        r6=inputs.tap / ztc_current(inputs.pmos, t0, tc),
    )


def report(inputs, sizing):
    t0, tc = inputs.t0, inputs.load_tc
    n, p = inputs.nmos, inputs.pmos

    def mega(value):
        return f"{value / 1e6:.3f} Mohm"

    def units(value, unit):
        return f"{value / unit:.1f} units"

    rows = [
        ("R1 (with RH)", mega(sizing.r1), units(sizing.r1, inputs.rhigh_unit)),
        ("R2", mega(sizing.r2), units(sizing.r2, inputs.rhigh_unit)),
        ("RH", mega(sizing.rh), units(sizing.rh, inputs.rhigh_unit)),
        ("R3", mega(sizing.r3), units(sizing.r3, inputs.rppd_unit)),
        ("R4", mega(sizing.r4), units(sizing.r4, inputs.rhigh_unit)),
        ("R5", mega(sizing.r5), units(sizing.r5, inputs.rhigh_unit)),
        ("R6", mega(sizing.r6), units(sizing.r6, inputs.rppd_unit)),
        ("M1 W/L", f"{n.width * 1e6:g}/{n.length * 1e6:g} um", f"{n.aspect:.4f}"),
        ("M2 W/L", f"{p.width * 1e6:g}/{p.length * 1e6:g} um", f"{p.aspect:.4f}"),
        ("kN", f"{sizing.k_n:.4f}", "R2/(R1+R2)"),
        ("kP", f"{sizing.k_p:.4f}", "R4/(R4+R5)"),
        ("V_DDN(ZTC)", f"{supply_at_ztc_n(sizing.r1, sizing.r2, n, t0, tc):.4f} V", "eq. 11"),
        ("V_DDP(ZTC)", f"{supply_at_ztc_p(sizing.r4, sizing.r5, p, t0, tc):.4f} V", "eq. 13"),
        ("V_N(ZTC)", f"{tap_n_at_ztc(sizing.r1, sizing.r2, sizing.r3, n, t0, tc):.4f} V", "eq. 12"),
        ("V_P(ZTC)", f"{tap_p_at_ztc(sizing.r6, p, t0, tc):.4f} V", "eq. 14"),
        ("VGS1(ZTC)", f"{ztc_gate_drive(n, t0, tc):.4f} V", f"overdrive {ztc_overdrive(n, t0, tc):.4f} V"),
        ("VSG2(ZTC)", f"{ztc_gate_drive(p, t0, tc):.4f} V", f"overdrive {ztc_overdrive(p, t0, tc):.4f} V"),
        ("ID1(ZTC)", f"{ztc_current(n, t0, tc) * 1e9:.1f} nA", ""),
        ("ID2(ZTC)", f"{ztc_current(p, t0, tc) * 1e9:.1f} nA", ""),
        ("R1/R2 by eq. 15", f"{gate_ratio_n_for_equal_supply(sizing.r5 / sizing.r4, n, p, t0, tc):.4f}",
         f"sized {sizing.r1 / sizing.r2:.4f}"),
        ("(W/L)1 by eq. 16", f"{m1_aspect_for_equal_taps(sizing.r1 / sizing.r2, sizing.r3, sizing.r6, n, p, t0, tc):.4f}",
         f"sized {n.aspect:.4f}"),
    ]
    width = max(len(row[0]) for row in rows)
    lines = [f"first cut at trip {inputs.trip:.3f} V, taps {inputs.tap:.3f} V, "
             f"T0 {inputs.t0 - KELVIN:g} C, load TC1 {inputs.load_tc * 1e6:+.0f} ppm/K"]
    lines += [f"{name:<{width}}  {value:>16}  {note}".rstrip() for name, value, note in rows]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--targets", type=Path, default=TARGETS)
    parser.add_argument("--devices", type=Path, default=DEVICES)
    args = parser.parse_args(argv)
    try:
        inputs = read_inputs(args.targets, args.devices)
        print(report(inputs, first_cut(inputs)))
    except InputError as error:
        print(f"size.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
