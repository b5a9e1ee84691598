"""Noise bench post-processor: input-referred densities, band noise and the device table."""

import argparse
import os
import pathlib
import sys

import numpy as np

from elba import spectrum
from elba.wrdata import DataError, read

GROUPS = ("pair", "load", "aux", "res", "gate_switch", "other")
OTA_GROUPS = {
    "m1": "pair",
    "m2": "pair",
    "m3": "load",
    "m4": "load",
    "mb1": "load",
    "mb2": "load",
    "mc3": "load",
    "mc4": "load",
    "ma1": "aux",
    "ma2": "aux",
    "ma5": "aux",
}
GATE_SWITCHES = {"msbn", "msbp"}

# Terms that ngspice lists under a device beside the device's own total
NOISE_TERMS = {
    "1overf", "thermal", "id", "igs", "igd", "igb", "rg", "rd", "rs",
    "rbps", "rbpd", "rbpb", "rbsb", "rbdb", "corl", "shot", "flicker",
}

DENSITY_POINTS = {"vn_1k_nv": 1e3, "vn_100k_nv": 100e3}
BAND = (1e3, 500e3)
TABLE_FREQUENCY = 100e3
SUM_TOLERANCE_PCT = 1.0


def device_name(vector):
    """Flattened device name of a per-device vector, or None for a vector that is no device."""
    vector = vector.lower()
    if vector in ("onoise_spectrum", "inoise_spectrum", "frequency") or not vector.startswith("onoise"):
        return None
    rest = vector[len("onoise"):]
    if rest[:1] not in (".", "_") or len(rest) < 2:
        return None
    return rest[1:]


def device_totals(names):
    """Vectors that hold a whole device, leaving out the terms listed under it."""
    devices = {name for name in names if device_name(name)}
    totals = []
    for name in sorted(devices):
        parent, term = _split_term(name)
        if parent in devices and term in NOISE_TERMS:
            continue
        totals.append(name)
    return totals


def _split_term(name):
    cut = max(name.rfind("."), name.rfind("_"))
    if cut <= 0:
        return name, ""
    return name[:cut], name[cut + 1:]


def device_group(vector):
    """Budget group of a device by its instance path in elba_core."""
    flattened = device_name(vector)
    if flattened is None:
        raise DataError(f"{vector} is not a per-device noise vector")
    parts = flattened.split(".")
    kind = parts[0][0]
    if len(parts) > 1 and len(parts[0]) == 1:
        parts = parts[1:]

    def instance_after(block):
        index = parts.index(block)
        if index + 1 >= len(parts):
            return ""
        return parts[index + 1][1:] if parts[index + 1].startswith("x") else parts[index + 1]

    if "xota" in parts:
        return OTA_GROUPS.get(instance_after("xota"), "other")
    if "xdac" in parts:
        return "aux"
    if "xnet" in parts:
        if kind == "r":
            return "res"
        if instance_after("xnet") in GATE_SWITCHES:
            return "gate_switch"
    return "other"


def report(spectrum_path, devices_path):
    """Figures of the noise bench, by name, in nV/rtHz, uV rms and percent."""
    totals = read(spectrum_path, required=("inoise_spectrum", "onoise_spectrum"), scale="frequency")
    frequency = totals.x
    inoise = totals["inoise_spectrum"]
    onoise = totals["onoise_spectrum"]
    if np.any(inoise <= 0) or np.any(onoise <= 0):
        raise DataError(f"{spectrum_path}: a total noise density is zero or negative")

    figures = {}
    for name, at in DENSITY_POINTS.items():
        figures[name] = spectrum.density_at(frequency, inoise, at) * 1e9
    figures["vn_int_uv"] = spectrum.integrate(frequency, inoise, *BAND) * 1e6

    # Device table
    table = read(devices_path, scale="frequency")
    if table.x.shape != frequency.shape or not np.allclose(table.x, frequency, rtol=1e-9, atol=0):
        raise DataError(f"{devices_path}: frequencies differ from {spectrum_path}")
    devices = device_totals(table.names)
    if not devices:
        raise DataError(f"{devices_path}: no per-device noise vectors")

    group_power = {group: np.zeros_like(frequency) for group in GROUPS}
    members = {group: 0 for group in GROUPS}
    for name in devices:
        group = device_group(name)
        group_power[group] += table[name] ** 2
        members[group] += 1
    empty = [group for group in GROUPS if group != "other" and members[group] == 0]
    if empty:
        raise DataError(f"{devices_path}: no device found for group(s) {', '.join(empty)}")

    gain = spectrum.density_at(frequency, onoise, TABLE_FREQUENCY) / spectrum.density_at(
        frequency, inoise, TABLE_FREQUENCY
    )
    input_power = 0.0
    for group in GROUPS:
        output = spectrum.density_at(frequency, np.sqrt(group_power[group]), TABLE_FREQUENCY)
        figures[f"group_{group}_nv"] = output / gain * 1e9
        input_power += (output / gain) ** 2

    # The groups must account for the whole input noise
    total = figures["vn_100k_nv"] * 1e-9
    figures["group_sum_error_pct"] = (input_power / total**2 - 1) * 100

    # Band noise of each group, referred to the input by the gain at every frequency
    gain_curve = onoise / inoise
    band_power = 0.0
    for group in GROUPS:
        band = spectrum.integrate(frequency, np.sqrt(group_power[group]) / gain_curve, *BAND)
        figures[f"group_{group}_int_uv"] = band * 1e6
        band_power += band**2
    total = figures["vn_int_uv"] * 1e-6
    figures["group_int_sum_error_pct"] = (band_power / total**2 - 1) * 100
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--spectrum", default="noise_spectrum.dat")
    parser.add_argument("--devices", default="noise_devices.dat")
    arguments = parser.parse_args(argv)

    folder = arguments.dir or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("noise_report: no run folder (give --dir or set SIGNOFF_DIR)", file=sys.stderr)
        return 2
    folder = pathlib.Path(folder)
    try:
        figures = report(folder / arguments.spectrum, folder / arguments.devices)
    except DataError as error:
        print(f"noise_report: {error}", file=sys.stderr)
        return 1

    for name, where in (("group_sum_error_pct", "at 100 kHz"), ("group_int_sum_error_pct", "from 1 kHz to 500 kHz")):
        error = figures[name]
        if abs(error) > SUM_TOLERANCE_PCT:
            print(f"noise_report: device groups add to {error:+.2f}% of the total noise {where}", file=sys.stderr)
            return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
