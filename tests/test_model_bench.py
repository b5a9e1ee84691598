import math
import shutil

import numpy as np
import pytest

from elba import model_bench
from elba.wrdata import DataError

GAINS = {8: 7.99, 16: 15.96, 32: 31.88, 64: 63.62}
SCALE = 65 / 64


def decade_grid(low=100.0, high=1e6, per_decade=10):
    count = int(round(per_decade * math.log10(high / low)))
    return low * 10 ** (np.arange(count + 1) / per_decade)


def ideal_model(offset=200e-6, half=62.5e-6, residual=-5e-6, low_share=1.0):
    """A model with binary weights; the lower bits read low_share of their mid-scale weight from code 0."""
    weights = [125e-6 * 2**bit for bit in range(7)]
    return {"OFFSET": offset, "HALF": half, "RESIDUAL": residual, "weights": weights, "low_share": low_share}


def blocks_figures(model):
    """Figures of the blocks deck that the model above would make on transistors."""
    weights, offset, half = model["weights"], model["OFFSET"], model["HALF"]
    gain = GAINS[64]

    def in_use(code, share):
        # (OUT - REF)/G = -(OFFSET + T(code)) with the half unit on
        trim = weights[6] - sum(share * weights[bit] for bit in range(6) if code >> bit & 1)
        if code & 64:
            trim -= weights[6]
        return -(offset + trim - half)

    figures = {f"gain_g{step}": value for step, value in GAINS.items()}
    for code in model_bench.TRIM_CODES:
        share = model["low_share"] if code < 64 else 1.0
        figures[f"use_output_{code}"] = gain * in_use(code, share)
    figures["use_output_plant"] = figures["use_output_64"] - gain * SCALE * model_bench.SCALE_PLANT
    figures["cal_balance"] = -offset / SCALE
    figures["cal_balance_out"] = 0.9
    figures["cal_trip"] = figures["cal_balance"] - model["RESIDUAL"] / SCALE
    figures["cal_trip_sign"] = 0.5
    return figures


# Deck output

def test_figures_read_among_simulator_chatter():
    text = "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\ngain_g8 = 7.99012\n cal_trip = 1.47153E-05 \n"
    assert model_bench.read_figures(text, ["gain_g8", "cal_trip"]) == {"gain_g8": 7.99012, "cal_trip": 1.47153e-05}


@pytest.mark.parametrize("text", [
    "gain_g8 = 7.99\n",
    "gain_g8 = 7.99\ncal_trip = 1e-5\ncal_trip = 2e-5\n",
    "gain_g8 = 7.99\ncal_trip = 1.4x-5\n",
    "gain_g8 = 7.99\ncal_trip = nan\n",
    "",
])
def test_missing_repeated_or_garbled_figures_fail(text):
    with pytest.raises(DataError):
        model_bench.read_figures(text, ["gain_g8", "cal_trip"])


@pytest.mark.parametrize("line", [
    "Error: no such vector inoise_spectrum",
    "doAnalyses: TRAN:  Timestep too small",
    "op simulation(s) aborted",
    "FATAL: model_run.sv:40: READY did not rise",
])
def test_simulator_errors_fail(line):
    with pytest.raises(DataError):
        model_bench.check_log(f"Circuit: * deck\n{line}\ngain_g8 = 8\n", "run.log")


def test_clean_log_passes():
    model_bench.check_log("Circuit: * deck\nDoing analysis at TEMP = 27.000000\ngain_g8 = 8\n", "run.log")


def test_template_words():
    assert model_bench.fill(".include @HEADER@\n@PLANTS@", {"HEADER": "/a/h.spice", "PLANTS": "1 2"}) == \
        ".include /a/h.spice\n1 2"
    with pytest.raises(DataError):
        model_bench.fill(".include @HEADER@\n@PLANTS@", {"HEADER": "/a/h.spice"})
    with pytest.raises(DataError):
        model_bench.fill(".include @HEADER@", {"HEADER": "/a/h.spice", "ROOT": "/a"})


def test_decks_fill_completely():
    words = {"HEADER": "h", "NETLIST": "n", "ROOT": "r"}
    model_bench.fill(model_bench.BLOCKS_DECK.read_text(), words)
    model_bench.fill(model_bench.SEARCH_DECK.read_text(), dict(words, PLANTS="0"))


# Noise

@pytest.mark.parametrize("corner", [3e3, 1e4, 2e4])
def test_noise_floor_and_corner(corner):
    frequency = decade_grid()
    density = 8e-9 * np.sqrt(1 + corner / frequency)
    white, fitted, worst = model_bench.noise_fit(frequency, density)
    assert white == pytest.approx(8e-9, rel=1e-6)
    assert fitted == pytest.approx(corner, rel=1e-6)
    assert worst < 1e-6


def test_noise_fit_reports_a_wrong_shape():
    frequency = decade_grid()
    density = 8e-9 * np.sqrt(1 + (1e4 / frequency) ** 2)
    assert model_bench.noise_fit(frequency, density)[2] > model_bench.NOISE_FIT_LIMIT


@pytest.mark.parametrize("damage", ["nan", "negative", "order", "short", "narrow"])
def test_noise_fit_rejects_bad_spectra(damage):
    frequency = decade_grid()
    density = 8e-9 * np.sqrt(1 + 1e4 / frequency)
    if damage == "nan":
        density[5] = np.nan
    elif damage == "negative":
        density[5] = -density[5]
    elif damage == "order":
        frequency[[4, 5]] = frequency[[5, 4]]
    elif damage == "short":
        frequency, density = frequency[:20], density[:20]
    elif damage == "narrow":
        frequency, density = frequency[20:], density[20:]
    with pytest.raises(DataError):
        model_bench.noise_fit(frequency, density)


# Parameters

def test_parameters_from_known_circuit():
    model = ideal_model()
    parameters, scale = model_bench.model_parameters(blocks_figures(model), 8e-9, 1e4)
    assert scale == pytest.approx(SCALE, rel=1e-9)
    assert parameters["OFFSET"] == pytest.approx(model["OFFSET"], rel=1e-9)
    assert parameters["HALF"] == pytest.approx(model["HALF"], rel=1e-9)
    assert parameters["RESIDUAL"] == pytest.approx(model["RESIDUAL"], rel=1e-9)
    for bit in range(7):
        assert parameters[f"WEIGHT_{bit}"] == pytest.approx(model["weights"][bit], rel=1e-9)
    assert parameters["GAIN_8"] == GAINS[8] and parameters["GAIN_64"] == GAINS[64]
    assert (parameters["NOISE_WHITE"], parameters["NOISE_CORNER"]) == (8e-9, 1e4)


@pytest.mark.parametrize("offset, residual", [(300e-6, 8e-6), (-300e-6, -8e-6), (-40e-6, 12e-6)])
def test_parameter_signs_follow_the_circuit(offset, residual):
    parameters, _ = model_bench.model_parameters(blocks_figures(ideal_model(offset=offset, residual=residual)), 8e-9, 1e4)
    assert parameters["OFFSET"] == pytest.approx(offset, rel=1e-9)
    assert parameters["RESIDUAL"] == pytest.approx(residual, rel=1e-9)


def test_lower_bits_take_the_mean_of_both_ends():
    parameters, _ = model_bench.model_parameters(blocks_figures(ideal_model(low_share=0.9)), 8e-9, 1e4)
    for bit in range(6):
        assert parameters[f"WEIGHT_{bit}"] == pytest.approx(0.95 * 125e-6 * 2**bit, rel=1e-9)
    assert parameters["WEIGHT_6"] == pytest.approx(8e-3, rel=1e-9)


@pytest.mark.parametrize("name, value", [
    ("cal_balance_out", 0.95),
    ("cal_trip_sign", 0.7),
    ("gain_g64", 0.0),
    ("use_output_plant", 1.0),
])
def test_parameters_refuse_a_failed_measurement(name, value):
    figures = blocks_figures(ideal_model())
    figures[name] = value
    with pytest.raises(DataError):
        model_bench.model_parameters(figures, 8e-9, 1e4)


def test_boundary_plants_straddle_the_msb_decision():
    parameters, scale = model_bench.model_parameters(blocks_figures(ideal_model()), 8e-9, 1e4)
    plants = model_bench.planted_offsets(parameters, scale)
    assert plants[:2] == [-6e-3, -3e-3] and plants[4:] == [3e-3, 6e-3]

    def raises_code(plant):
        return parameters["OFFSET"] + scale * plant + parameters["RESIDUAL"] > 0

    assert not raises_code(plants[2]) and raises_code(plants[3])
    step = 125e-6 / SCALE
    boundary = -(parameters["OFFSET"] + parameters["RESIDUAL"]) / scale
    assert boundary == pytest.approx(-195e-6 / SCALE, rel=1e-9)
    for plant in plants[2:4]:
        assert 0 < abs(plant - boundary) < step / 2


# Search and comparison

@pytest.mark.parametrize("levels, code", [
    ([1, 0, 0, 0, 0, 0, 0], 64),
    ([0, 1, 1, 1, 1, 1, 1], 63),
    ([0] * 7, 0),
    ([1] * 7, 127),
    ([0.49, 0.51, 0, 0, 0, 0, 1e-8], 32),
])
def test_search_code_from_signs(levels, code):
    assert model_bench.search_code(levels) == code


def test_search_code_needs_seven_trials():
    with pytest.raises(DataError):
        model_bench.search_code([1, 0, 0, 0, 0, 0])


def test_code_error_is_the_largest_either_way():
    assert model_bench.code_error([10, 20, 64], [11, 17, 64]) == 3
    assert model_bench.code_error([11, 17, 64], [10, 20, 64]) == 3
    assert model_bench.code_error([40, 88], [40, 88]) == 0
    with pytest.raises(DataError):
        model_bench.code_error([1, 2], [1])
    with pytest.raises(DataError):
        model_bench.code_error([], [])


def test_main_needs_its_run_folder(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert model_bench.main([]) == 2


# Model in Icarus

def test_model_search_lands_on_known_codes(tmp_path):
    """With ideal weights the search keeps a trial while OFFSET + 8 mV - 125 uV * code > 0."""
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not installed"
    parameters = {f"GAIN_{gain}": float(gain) for gain in (8, 16, 32, 64)}
    parameters.update({"OFFSET": 0.0, "HALF": 62.5e-6, "RESIDUAL": 0.0,
                       "NOISE_WHITE": 1e-15, "NOISE_CORNER": 1.0})
    parameters.update({f"WEIGHT_{bit}": 125e-6 * 2**bit for bit in range(7)})
    plants = [-1.0125e-3, 0.9875e-3, -6.05e-3]

    (tmp_path / "model_run.sv").write_text(model_bench.testbench(parameters, 1.0, plants))
    sources = [str(path) for path in model_bench.RTL] + ["model_run.sv"]
    model_bench.run(["iverilog", "-g2012", "-s", "model_run", "-o", "model_run.vvp"] + sources,
                    tmp_path, "build.log")
    text = model_bench.run(["vvp", "-n", "model_run.vvp"], tmp_path, "run.log")
    model_bench.check_log(text, "run.log")
    codes = model_bench.read_figures(text, ["model_code_0", "model_code_1", "model_code_2"])
    assert [codes[f"model_code_{index}"] for index in range(3)] == [55, 71, 15]
