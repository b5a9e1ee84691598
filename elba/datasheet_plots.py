"""PNG plots of the datasheet from a sign-off run folder."""

import pathlib

import numpy as np

from elba.system_report import TRIM_BITS, signal_columns
from elba.wrdata import DataError, read

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
STEPS = (8, 16, 32, 64)
CALIBRATION_CASE = {"gain": 64, "vrail": "0.8"}
OFFSET_GROUPS = [(gain, rail) for gain in (8, 64) for rail in ("0.8", "1.0")]
DPI = 100


class PlotError(Exception):
    pass


# Data

def noise_curves(runs):
    """Input-referred density in nV/rtHz against frequency, by corner."""
    curves = {}
    for corner in CORNERS:
        table = read(runs.file("noise", corner, "noise_spectrum.dat"), required=("inoise_spectrum",),
                     scale="frequency")
        curves[corner] = (table.x, table["inoise_spectrum"] * 1e9)
    return curves


def gain_curves(runs, corner="tt"):
    """Closed-loop gain in dB against frequency at each step."""
    curves = {}
    for step in STEPS:
        table = read(runs.file("ac", corner, f"ac_gain_g{step}.dat"), required=("mag_db",), scale="frequency")
        curves[step] = (table.x, table["mag_db"])
    return curves


def trim_code(columns, threshold):
    code = np.zeros_like(columns[TRIM_BITS[0]], dtype=int)
    for bit in TRIM_BITS:
        code = 2 * code + (columns[bit] > threshold)
    return code


def calibration_waveform(runs):
    """Time in us, EN, CAL, READY (0 or 1), the trim code and OUT of the system bench at tt."""
    table = read(runs.file("system", "tt", "system.dat", **CALIBRATION_CASE), scale="time")
    columns = signal_columns(table)
    threshold = 0.5 * float(np.max(columns["en"]))
    if threshold <= 0:
        raise DataError(f"{table.path}: EN never rises")
    return {
        "time_us": table.x * 1e6,
        "en": columns["en"] > threshold,
        "cal": columns["cal"] > threshold,
        "ready": columns["ready"] > threshold,
        "code": trim_code(columns, threshold),
        "out": columns["out"],
        "ref": columns["ref"],
    }


def calibrated_offsets(runs):
    """Offset after calibration over the draws, and at the nominal corners, for each gain and rail end."""
    offsets = {}
    for gain, rail in OFFSET_GROUPS:
        draws = [value for case, value, _ in runs.row("offset_calibrated_mismatch", gain=gain, vrail=rail)
                 if not case.nominal]
        corners = [(case.corner, value) for case, value, _ in runs.row("offset_calibrated", gain=gain, vrail=rail)
                   if case.nominal]
        if not draws or not corners:
            raise PlotError(f"no calibrated offsets at gain {gain} and rail {rail} V in {runs.run}")
        offsets[(gain, rail)] = (draws, corners)
    return offsets


# Drawing

def _pyplot():
    try:
        import matplotlib
    except ImportError:
        raise PlotError("the plots need matplotlib, which this Python does not have") from None
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    pyplot.rcParams.update({"font.size": 9, "axes.grid": True, "grid.alpha": 0.3})
    return pyplot


def _save(pyplot, figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    pyplot.close(figure)
    size = pathlib.Path(path).stat().st_size
    if size > 100_000:
        raise PlotError(f"{path} is {size} bytes, over the 100 kB a plot may take")


def draw_noise(pyplot, runs, path):
    figure, axes = pyplot.subplots(figsize=(6, 3.6))
    for corner, (frequency, density) in noise_curves(runs).items():
        axes.loglog(frequency, density, label=corner, linewidth=1.2 if corner == "tt" else 0.8)
    axes.plot([1e3], [50], "v", color="black", label="limits (1 kHz stretch, 100 kHz)")
    axes.plot([100e3], [18], "v", color="black")
    axes.axvspan(1e3, 500e3, color="grey", alpha=0.08)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input noise (nV/rtHz)")
    axes.set_title("Input-referred noise at gain 64, band 1 kHz to 500 kHz shaded")
    axes.legend(fontsize=7)
    _save(pyplot, figure, path)


def draw_gain(pyplot, runs, path):
    figure, axes = pyplot.subplots(figsize=(6, 3.6))
    for step, (frequency, magnitude) in gain_curves(runs).items():
        axes.semilogx(frequency, magnitude, label=f"gain {step}")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("OUT / (INP - INN) (dB)")
    axes.set_ylim(-20, 45)
    axes.set_title("Closed-loop gain at tt into 2 pF")
    axes.legend(fontsize=7)
    _save(pyplot, figure, path)


def draw_calibration(pyplot, runs, path):
    wave = calibration_waveform(runs)
    time = wave["time_us"]
    figure, (logic, code, out) = pyplot.subplots(3, 1, figsize=(6, 5), sharex=True,
                                                 gridspec_kw={"height_ratios": [1, 1.2, 1.2]})
    for offset, name in enumerate(("ready", "cal", "en")):
        logic.step(time, wave[name] * 0.8 + 1.2 * offset, where="post", linewidth=1)
    logic.set_yticks([0.4, 1.6, 2.8], ["READY", "CAL", "EN"])
    logic.grid(False)
    code.step(time, wave["code"], where="post", linewidth=1)
    code.set_ylabel("trim code")
    code.set_ylim(-4, 131)
    out.plot(time, wave["out"], linewidth=1, label="OUT")
    out.plot(time, wave["ref"], linewidth=0.8, linestyle="--", label="REF")
    out.set_ylabel("V")
    out.set_xlabel("time (us)")
    out.legend(fontsize=7)
    logic.set_title("Start-up calibration at tt, gain 64, 0.8 V rail, then a 5 mV drop")
    _save(pyplot, figure, path)


def draw_offsets(pyplot, runs, path):
    offsets = calibrated_offsets(runs)
    figure, axes = pyplot.subplots(figsize=(6, 3.6))
    generator = np.random.default_rng(1)
    for index, ((gain, rail), (draws, corners)) in enumerate(offsets.items()):
        spread = generator.uniform(-0.12, 0.12, len(draws))
        axes.plot(index + spread, draws, ".", color="tab:blue", label="20 draws at tt" if index == 0 else None)
        axes.plot([index + 0.3] * len(corners), [value for _, value in corners], "x", color="tab:orange",
                  label="five corners" if index == 0 else None)
    for limit, style in ((250, "-"), (125, ":")):
        for sign in (1, -1):
            axes.axhline(sign * limit, color="grey", linestyle=style, linewidth=0.8)
    axes.set_xticks(range(len(offsets)), [f"gain {gain}\nrail {rail} V" for gain, rail in offsets])
    axes.set_ylabel("offset after calibration (uV)")
    axes.set_ylim(-280, 280)
    axes.set_title("Calibrated offset: limit 250 uV, stretch 125 uV")
    axes.legend(fontsize=7, loc="lower right")
    _save(pyplot, figure, path)


PLOTS = {
    "noise_density.png": draw_noise,
    "closed_loop_gain.png": draw_gain,
    "calibration.png": draw_calibration,
    "calibrated_offset.png": draw_offsets,
}


def draw_all(runs, folder):
    """Every plot into folder; the data of all of them is read before any is drawn."""
    try:
        noise_curves(runs)
        gain_curves(runs)
        calibration_waveform(runs)
        calibrated_offsets(runs)
        pyplot = _pyplot()
        folder = pathlib.Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        for name, draw in PLOTS.items():
            draw(pyplot, runs, folder / name)
    except DataError as error:
        raise PlotError(str(error)) from None
