"""Model-agreement bench: elba_cal against the model and the search on transistors at planted offsets."""

import argparse
import math
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

from elba import spectrum
from elba.wrdata import DataError, read

ROOT = pathlib.Path(__file__).resolve().parent.parent
BLOCKS_DECK = ROOT / "benches" / "model_blocks.sp"
SEARCH_DECK = ROOT / "benches" / "model_search.sp"
RTL = (ROOT / "rtl" / "elba_cal.sv", ROOT / "rtl" / "elba_model.sv")

GAINS = (8, 16, 32, 64)
BITS = tuple(range(7))
TRIM_CODES = (0, 1, 2, 4, 8, 16, 32, 64, 65, 66, 68, 72, 80, 96)
REF = 0.9
SCALE_PLANT = 1e-3

# Planted offsets between A and the inverting gate (V); two more sit at the 63/64 boundary
FIXED_PLANTS = (-6e-3, -3e-3, 3e-3, 6e-3)
BOUNDARY_SHARE = 0.25

NOISE_BAND = (100.0, 200e3)
NOISE_FIT_LIMIT = 0.10

# The servo points must land where they were sent
BALANCE_TOLERANCE = 1e-3
TRIP_TOLERANCE = 0.01

# Model run
CLOCK_HALF_NS = 2500
READY_WAIT_NS = 100_000

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
FAILURE_LINE = re.compile(r"\berror\b|\babort|\bfatal\b|no convergence|timestep too small", re.IGNORECASE)


def blocks_names():
    """Figures that the blocks deck must print."""
    names = [f"gain_g{gain}" for gain in GAINS]
    names += [f"use_output_{code}" for code in TRIM_CODES]
    names += ["use_output_plant", "cal_balance", "cal_balance_out", "cal_trip", "cal_trip_sign"]
    return names


def search_names(count):
    """Figures that the search deck must print for count plants."""
    names = []
    for index in range(count):
        names += [f"sign_{index}_{bit}" for bit in reversed(BITS)]
        names.append(f"transistor_code_{index}")
    return names


def fill(template, words):
    """Template text with every @KEY@ replaced; a key left over or never used is an error."""
    text = template
    for key, value in words.items():
        marker = f"@{key}@"
        if marker not in text:
            raise DataError(f"template has no {marker}")
        text = text.replace(marker, str(value))
    left = re.findall(r"@[A-Z_]+@", text)
    if left:
        raise DataError(f"template words not filled: {', '.join(sorted(set(left)))}")
    return text


def check_log(text, what):
    """Fail on any line of a simulator's output that reports an error."""
    for number, line in enumerate(text.splitlines(), start=1):
        if FAILURE_LINE.search(line):
            raise DataError(f"{what}:{number}: {line.strip()}")


def read_figures(text, names, what="output"):
    """Values of the named figures, each printed exactly once as 'name = number'."""
    wanted = set(names)
    found = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if not match or match.group(1) not in wanted:
            continue
        name, field = match.groups()
        if name in found:
            raise DataError(f"{what}: {name} is printed twice")
        try:
            value = float(field)
        except ValueError:
            raise DataError(f"{what}: {name} = {field} is not a number") from None
        if not math.isfinite(value):
            raise DataError(f"{what}: {name} = {field}")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise DataError(f"{what}: missing {', '.join(missing)}")
    return found


def noise_fit(frequency, density, low=NOISE_BAND[0], high=NOISE_BAND[1]):
    """White floor (V/rtHz), 1/f corner (Hz) and worst relative error of a fit a + b/f to the power.

    The fit weighs every point by its own power, so the floor and the low end count alike.
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape:
        raise DataError("frequency and density must be equal 1-D arrays")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise DataError("spectrum holds NaN or infinite values")
    if frequency.size < 2 or frequency[0] <= 0 or not np.all(np.diff(frequency) > 0):
        raise DataError("frequency must be positive and increasing")
    if np.any(density <= 0):
        raise DataError("a noise density is zero or negative")
    if frequency[0] > low * (1 + 1e-9) or frequency[-1] < high * (1 - 1e-9):
        raise DataError(f"spectrum ({frequency[0]:g} to {frequency[-1]:g} Hz) does not cover {low:g} to {high:g} Hz")

    inside = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    if np.count_nonzero(inside) < 5:
        raise DataError("fewer than five points in the fitted band")
    band = frequency[inside]
    power = density[inside] ** 2

    matrix = np.column_stack([1 / power, 1 / (band * power)])
    (floor, flicker), *_ = np.linalg.lstsq(matrix, np.ones_like(band), rcond=None)
    if floor <= 0 or flicker < 0:
        raise DataError(f"spectrum does not fit a white floor plus 1/f (floor {floor:g}, 1/f term {flicker:g})")
    fitted = np.sqrt(floor + flicker / band)
    worst = float(np.max(np.abs(fitted / density[inside] - 1)))
    return math.sqrt(floor), flicker / floor, worst


def model_parameters(figures, white, corner):
    """The model's parameters (V, V/V, Hz) in its own signs, from the blocks deck's figures.

    The model reads (OUT - REF)/G = -(OFFSET + T(code)) in use, with T(64) = -HALF in use and 0 in
    calibration, and raises the code while OFFSET + T(code) + RESIDUAL > 0. A positive plant raises
    the inverting gate, so it lowers the output and adds scale * plant to OFFSET.
    """
    gain_64 = figures["gain_g64"]
    if gain_64 <= 0:
        raise DataError(f"closed-loop gain at 64 is {gain_64:g}")
    offset_in_use = {code: figures[f"use_output_{code}"] / gain_64 for code in TRIM_CODES}

    # The trim transfer is an S, with its smallest steps at the ends where the auxiliary pair
    # compresses. Each lower bit is therefore toggled twice, from code 0 and from mid-scale, and the
    # model gets the mean, which keeps a straight binary sum within a step of the S.
    weights = []
    for bit in BITS[:-1]:
        low = offset_in_use[2**bit] - offset_in_use[0]
        middle = offset_in_use[64 + 2**bit] - offset_in_use[64]
        weights.append((low + middle) / 2)
    weights.append(offset_in_use[64] - offset_in_use[0])
    scale = -(figures["use_output_plant"] - figures["use_output_64"]) / gain_64 / SCALE_PLANT
    if scale <= 0:
        raise DataError(f"a positive plant raised the output (scale {scale:g})")

    # Calibration: the OTA balances at REF with the plant equal to its own gate offset
    if abs(figures["cal_balance_out"] - REF) > BALANCE_TOLERANCE:
        raise DataError(f"balance servo left the OTA at {figures['cal_balance_out']:g} V")
    if abs(figures["cal_trip_sign"] - 0.5) > TRIP_TOLERANCE:
        raise DataError(f"trip servo left SIGN_N at {figures['cal_trip_sign']:g} of VDD")
    offset = -scale * figures["cal_balance"]
    residual = scale * (figures["cal_balance"] - figures["cal_trip"])

    parameters = {f"GAIN_{gain}": figures[f"gain_g{gain}"] for gain in GAINS}
    parameters["OFFSET"] = offset
    parameters.update({f"WEIGHT_{bit}": weights[bit] for bit in BITS})
    parameters["HALF"] = offset_in_use[64] + offset
    parameters["RESIDUAL"] = residual
    parameters["NOISE_WHITE"] = white
    parameters["NOISE_CORNER"] = corner
    return parameters, scale


def planted_offsets(parameters, scale):
    """Plants (V at the gate): the fixed ones and two a quarter step either side of the 63/64 boundary.

    At trial 64 the model raises the code while OFFSET + scale * plant + RESIDUAL > 0, so the
    boundary is where that sum is zero.
    """
    step = sum(parameters[f"WEIGHT_{bit}"] for bit in BITS) / 127 / scale
    if step <= 0:
        raise DataError(f"mean trim step is {step:g} V")
    boundary = -(parameters["OFFSET"] + parameters["RESIDUAL"]) / scale
    near = (boundary - BOUNDARY_SHARE * step, boundary + BOUNDARY_SHARE * step)
    low = [plant for plant in FIXED_PLANTS if plant < 0]
    high = [plant for plant in FIXED_PLANTS if plant > 0]
    return low + list(near) + high


def search_code(levels):
    """Final code of the search from the sign levels (share of VDD) of its trials, MSB first."""
    if len(levels) != len(BITS):
        raise DataError(f"{len(levels)} trials where the search has {len(BITS)}")
    code = 0
    for bit, level in zip(reversed(BITS), levels):
        if level > 0.5:
            code += 2**bit
    return code


def code_error(model_codes, transistor_codes):
    """Largest absolute difference of the two searches' final codes."""
    if len(model_codes) != len(transistor_codes) or not model_codes:
        raise DataError("the two searches have different or no plants")
    return max(abs(int(model) - int(transistor)) for model, transistor in zip(model_codes, transistor_codes))


def testbench(parameters, scale, plants):
    """SystemVerilog top that runs elba_cal against one model for each plant."""
    lines = [
        "// Generated by elba/model_bench.py: elba_cal against the model at each planted offset",
        "`timescale 1ns / 1ps",
        "",
        "module model_run;",
        "    logic clk = 1'b0;",
        "    logic en = 1'b0;",
        "    real vin = 0.0;",
        f"    real vref = {REF};",
        "",
    ]
    for index, plant in enumerate(plants):
        values = dict(parameters)
        values["OFFSET"] = parameters["OFFSET"] + scale * plant
        overrides = ",\n        ".join(f".{name}({value:.9e})" for name, value in values.items())
        lines += [
            f"    // plant {plant * 1e3:+.4f} mV",
            f"    logic sign_n_{index}, cal_{index}, ready_{index};",
            f"    logic [6:0] trim_{index};",
            f"    real out_{index};",
            f"    elba_model #(\n        {overrides}\n    ) model_{index} (",
            f"        .vin(vin), .vref(vref), .gain(2'b11), .en(en), .cal(cal_{index}),",
            f"        .trim(trim_{index}), .out(out_{index}), .sign_n(sign_n_{index}));",
            f"    elba_cal search_{index} (.clk(clk), .en(en), .sign_n(sign_n_{index}), .cal(cal_{index}),",
            f"        .trim(trim_{index}), .ready(ready_{index}));",
            "",
        ]

    # The clock's edges fall between the model's noise updates
    readies = ", ".join(f"ready_{index}" for index in range(len(plants)))
    lines += [
        "    initial begin",
        f"        #{CLOCK_HALF_NS // 2};",
        f"        forever #{CLOCK_HALF_NS} clk = ~clk;",
        "    end",
        "",
        "    initial begin",
        f"        #{4 * CLOCK_HALF_NS} en = 1'b1;",
        f"        #{READY_WAIT_NS};",
        f"        if ({{{readies}}} !== {{{len(plants)}{{1'b1}}}}) $fatal(1, \"READY did not rise\");",
    ]
    for index in range(len(plants)):
        lines += [
            f"        if ($isunknown(trim_{index})) $fatal(1, \"unknown trim code at plant {index}\");",
            f"        $display(\"model_code_{index} = %0d\", trim_{index});",
        ]
    lines += ["        $finish;", "    end", "", "endmodule", ""]
    return "\n".join(lines)


def run(command, folder, log_name):
    """Run a tool in the run folder, keep its output, and fail on a non-zero exit."""
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    except OSError as error:
        raise DataError(f"{command[0]}: {error}") from None
    text = result.stdout + result.stderr
    (folder / log_name).write_text(text)
    if result.returncode != 0:
        raise DataError(f"{' '.join(command)} exited with {result.returncode}, see {log_name}")
    return text


def simulate(folder, deck_name, template, words, names):
    deck = folder / deck_name
    deck.write_text(fill(template.read_text(), words))
    log_name = deck.with_suffix(".log").name
    text = run(["ngspice", "-b", deck.name], folder, log_name)
    check_log(text, log_name)
    return read_figures(text, names, log_name)


def bench(folder, header, netlist):
    """Every figure of the bench, by name, for one corner."""
    (folder / ".spiceinit").write_text(SPICEINIT)
    words = {"HEADER": header, "NETLIST": netlist, "ROOT": ROOT}

    # Block runs
    figures = simulate(folder, "model_blocks.sp", BLOCKS_DECK, words, blocks_names())
    noise = read(folder / "model_noise.dat", required=("inoise_spectrum",), scale="frequency")
    white, corner, fit_error = noise_fit(noise.x, noise["inoise_spectrum"])
    if fit_error > NOISE_FIT_LIMIT:
        raise DataError(f"white plus 1/f fit misses the input noise by {100 * fit_error:.1f}%")
    parameters, scale = model_parameters(figures, white, corner)
    plants = planted_offsets(parameters, scale)

    # Transistor search
    words["PLANTS"] = " ".join(f"{plant:.9e}" for plant in plants)
    searched = simulate(folder, "model_search.sp", SEARCH_DECK, words, search_names(len(plants)))
    transistor_codes = []
    for index in range(len(plants)):
        levels = [searched[f"sign_{index}_{bit}"] for bit in reversed(BITS)]
        code = search_code(levels)
        if code != searched[f"transistor_code_{index}"]:
            raise DataError(f"plant {index}: deck's code {searched[f'transistor_code_{index}']:g} against {code} from its signs")
        transistor_codes.append(code)

    # Model search
    for path in RTL:
        if not path.is_file():
            raise DataError(f"{path}: no such file")
    (folder / "model_run.sv").write_text(testbench(parameters, scale, plants))
    sources = [str(path) for path in RTL] + ["model_run.sv"]
    run(["iverilog", "-g2012", "-s", "model_run", "-o", "model_run.vvp"] + sources,
        folder, "model_build.log")
    text = run(["vvp", "-n", "model_run.vvp"], folder, "model_run.log")
    check_log(text, "model_run.log")
    modelled = read_figures(text, [f"model_code_{index}" for index in range(len(plants))], "model_run.log")
    model_codes = [int(modelled[f"model_code_{index}"]) for index in range(len(plants))]

    # Figures
    result = {"code_error": code_error(model_codes, transistor_codes)}
    for index, plant in enumerate(plants):
        result[f"plant_{index}_uv"] = plant * 1e6
        result[f"model_code_{index}"] = model_codes[index]
        result[f"transistor_code_{index}"] = transistor_codes[index]
    for gain in GAINS:
        result[f"model_gain_g{gain}"] = parameters[f"GAIN_{gain}"]
    result["model_offset_uv"] = parameters["OFFSET"] * 1e6
    for bit in BITS:
        result[f"model_weight_{bit}_uv"] = parameters[f"WEIGHT_{bit}"] * 1e6
    result["model_half_uv"] = parameters["HALF"] * 1e6
    result["model_residual_uv"] = parameters["RESIDUAL"] * 1e6
    result["model_noise_white_nv"] = white * 1e9
    result["model_noise_corner_hz"] = corner
    result["model_noise_fit_error_pct"] = fit_error * 100
    result["noise_100k_nv"] = spectrum.density_at(noise.x, noise["inoise_spectrum"], 100e3) * 1e9
    result["model_plant_scale"] = scale
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--header", help="models and corner (default: $SIGNOFF_HEADER)")
    parser.add_argument("--netlist", help="cells (default: $SIGNOFF_NETLIST)")
    arguments = parser.parse_args(argv)

    folder = arguments.dir or os.environ.get("SIGNOFF_DIR")
    header = arguments.header or os.environ.get("SIGNOFF_HEADER")
    netlist = arguments.netlist or os.environ.get("SIGNOFF_NETLIST")
    if not (folder and header and netlist):
        print("model_bench: needs a run folder, a header and a netlist (SIGNOFF_DIR, _HEADER, _NETLIST)",
              file=sys.stderr)
        return 2
    for path in (header, netlist):
        if not pathlib.Path(path).is_file():
            print(f"model_bench: {path}: no such file", file=sys.stderr)
            return 2

    try:
        figures = bench(pathlib.Path(folder).resolve(), pathlib.Path(header).resolve(),
                        pathlib.Path(netlist).resolve())
    except DataError as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
