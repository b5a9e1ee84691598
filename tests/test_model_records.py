import math
import os
import pathlib
import shutil

import numpy as np
import pytest

from elba import model_records

CASE_LOG = pathlib.Path(__file__).parent / "cases" / "model_records" / "command.log"
COMMIT = "0123456789abcdef0123456789abcdef01234567"

# Figures of the model bench run in cases/model_records/command.log
KNOWN = {
    "model_gain_g8": 7.99012, "model_gain_g16": 15.9629, "model_gain_g32": 31.8831, "model_gain_g64": 63.6232,
    "model_offset_uv": -13.6219,
    "model_weight_0_uv": 123.199, "model_weight_1_uv": 246.555, "model_weight_2_uv": 493.718,
    "model_weight_3_uv": 989.673, "model_weight_4_uv": 1987.28, "model_weight_5_uv": 3995.17,
    "model_weight_6_uv": 7996.68,
    "model_half_uv": 62.0444, "model_residual_uv": -1.33161,
    "model_noise_white_nv": 8.1872, "model_noise_corner_hz": 11287.0,
}


def make_run(top, log_text=None, origin=None):
    """A run folder as signoff leaves it, with the log older than origin.txt."""
    folder = top / "spec" / "model" / "tt"
    folder.mkdir(parents=True)
    (top / ".signoff").touch()
    log = folder / "command.log"
    if log_text is None:
        shutil.copy(CASE_LOG, log)
    else:
        log.write_text(log_text)
    os.utime(log, (1_000_000, 1_000_000))
    if origin is not None:
        (top / "origin.txt").write_text(origin)
        os.utime(top / "origin.txt", (1_000_100, 1_000_100))
    return folder


def origin_text(changes=0):
    return (f"commit = {COMMIT}\nuncommitted changes = {changes}\n"
            "command = signoff sim signoff/elba.toml model --corner tt -j 2 --samples 0 --out build/records_run\n")


# Model bench run

def test_known_log_is_read_exactly(tmp_path):
    run = model_records.read_run(make_run(tmp_path, origin=origin_text()))
    assert run["figures"] == KNOWN
    assert run["corner"] == "tt"
    parameters = run["parameters"]
    assert parameters["GAIN_64"] == 63.6232
    assert parameters["OFFSET"] == pytest.approx(-13.6219e-6, rel=1e-15)
    assert [parameters[f"WEIGHT_{bit}"] for bit in range(7)] == pytest.approx(
        [123.199e-6, 246.555e-6, 493.718e-6, 989.673e-6, 1987.28e-6, 3995.17e-6, 7996.68e-6], rel=1e-15)
    assert parameters["HALF"] == pytest.approx(62.0444e-6, rel=1e-15)
    assert parameters["RESIDUAL"] == pytest.approx(-1.33161e-6, rel=1e-15)
    assert parameters["NOISE_WHITE"] == pytest.approx(8.1872e-9, rel=1e-15)
    assert parameters["NOISE_CORNER"] == 11287.0
    assert set(parameters) == {name for name, _ in model_records.FIGURES.values()}


def test_origin_names_commit_and_command(tmp_path):
    run = model_records.read_run(make_run(tmp_path, origin=origin_text(changes=2)))
    text = model_records.describe_run(run)
    assert COMMIT in text and "with 2 uncommitted changes" in text
    assert "`signoff sim signoff/elba.toml model --corner tt -j 2 --samples 0 --out build/records_run`" in text


def test_no_origin_says_so(tmp_path):
    run = model_records.read_run(make_run(tmp_path))
    assert run["origin"] is None
    assert "does not record the commit" in model_records.describe_run(run)


def test_origin_older_than_the_log_is_not_used(tmp_path):
    folder = make_run(tmp_path, origin=origin_text())
    os.utime(tmp_path / "origin.txt", (999_000, 999_000))
    run = model_records.read_run(folder)
    assert run["origin"] is None and "older than the run's log" in run["unknown"]


def test_garbled_origin_fails(tmp_path):
    with pytest.raises(model_records.RecordError, match="no commit"):
        model_records.read_run(make_run(tmp_path, origin=origin_text().replace(COMMIT, "HEAD")))


@pytest.mark.parametrize("name", list(model_records.FIGURES))
def test_missing_figure_fails(tmp_path, name):
    lines = [line for line in CASE_LOG.read_text().splitlines() if not line.startswith(f"{name} ")]
    with pytest.raises(model_records.RecordError, match=f"missing {name}"):
        model_records.read_run(make_run(tmp_path, "\n".join(lines)))


@pytest.mark.parametrize("garbled", ["model_half_uv = 62.04x", "model_half_uv 62.0444", "model_half_uv =",
                                     "model_half_uv = 62.0444 uV", "model_half_uv = nan", "model_half_uv = 6_2",
                                     "model_half_uv = 62.0444 = 1"])
def test_garbled_figure_fails(tmp_path, garbled):
    text = CASE_LOG.read_text().replace("model_half_uv = 62.0444", garbled)
    with pytest.raises(model_records.RecordError, match="garbled"):
        model_records.read_run(make_run(tmp_path, text))


def test_figure_printed_twice_fails(tmp_path):
    text = CASE_LOG.read_text() + "model_weight_3_uv = 989.673\n"
    with pytest.raises(model_records.RecordError, match="twice"):
        model_records.read_run(make_run(tmp_path, text))


def test_missing_folder_and_log_fail(tmp_path):
    with pytest.raises(model_records.RecordError, match="no such run folder"):
        model_records.read_run(tmp_path / "absent")
    (tmp_path / "empty").mkdir()
    with pytest.raises(model_records.RecordError, match="no command.log"):
        model_records.read_run(tmp_path / "empty")


def test_negative_gain_fails(tmp_path):
    text = CASE_LOG.read_text().replace("model_gain_g16 = 15.9629", "model_gain_g16 = -15.9629")
    with pytest.raises(model_records.RecordError, match="GAIN_16"):
        model_records.read_run(make_run(tmp_path, text))


# Trim transfer and ideal code

def uneven_parameters():
    """Binary weights below bit 6, and an MSB 7 uV above the sum of the others (uV scale)."""
    parameters = {f"WEIGHT_{bit}": 1e-6 * 2**bit for bit in range(6)}
    parameters.update({"WEIGHT_6": 70e-6, "HALF": 0.5e-6})
    return parameters


@pytest.mark.parametrize("offset_uv, code", [(-5.5, 63), (3.2, 67), (-100.0, 0), (100.0, 127)])
def test_ideal_code_with_uneven_weights(offset_uv, code):
    # OFFSET + T(code) = offset + 70 - 0.5 - sum of set weights, in uV
    assert model_records.ideal_code(offset_uv * 1e-6, uneven_parameters()) == code


def test_ideal_code_against_a_bitwise_sum():
    generator = np.random.default_rng(11)
    weights = [123.199e-6, 246.555e-6, 493.718e-6, 989.673e-6, 1987.28e-6, 3995.17e-6, 7996.68e-6]
    parameters = {f"WEIGHT_{bit}": weight for bit, weight in enumerate(weights)}
    parameters["HALF"] = 62.0444e-6
    offsets = generator.uniform(-9e-3, 9e-3, 500)

    def offset_in_use(offset, code):
        transfer = weights[6] - sum(weights[bit] for bit in range(7) if code >> bit & 1) - parameters["HALF"]
        return -(offset + transfer)

    expected = [min(range(128), key=lambda code: abs(offset_in_use(offset, code))) for offset in offsets]
    assert list(model_records.ideal_code(offsets, parameters)) == expected
    assert model_records.in_use_offset(offsets[0], parameters)[77] == pytest.approx(offset_in_use(offsets[0], 77), abs=1e-15)


def test_python_transfer_matches_the_model(tmp_path):
    """The linearity bench's fitted offset at its final code is the in-use offset of the Python transfer."""
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not installed"
    parameters = {f"GAIN_{gain}": float(gain) for gain in (8, 16, 32, 64)}
    parameters.update({f"WEIGHT_{bit}": 100e-6 * 2**bit * (1 + 0.03 * (bit % 3)) for bit in range(7)})
    parameters.update({"OFFSET": 1.234e-3, "HALF": 40e-6, "RESIDUAL": 0.0, "NOISE_WHITE": 1e-9, "NOISE_CORNER": 1e3})
    output = model_records.simulate("elba_model_linearity_tb", dict(parameters, POINTS=5), tmp_path)
    code = model_records.final_code(output)
    points = [line.split() for line in output.splitlines() if line.startswith("transfer 64 ")]
    assert float(points[0][2]) == 0.0
    assert float(points[0][3]) / 64 == pytest.approx(model_records.in_use_offset(parameters["OFFSET"], parameters)[code], abs=1e-12)


# Spectra and statistics

def test_white_density_from_welch():
    generator = np.random.default_rng(5)
    rate, sigma = 1e6, 1e-6
    frequency, density = model_records.welch_density(generator.normal(0, sigma, 400_000), rate, 4000)
    inside = (frequency > 1e3) & (frequency < 4e5)
    assert np.mean(density[inside]) == pytest.approx(2 * sigma ** 2 / rate, rel=0.02)


def test_short_record_fails():
    with pytest.raises(model_records.RecordError):
        model_records.welch_density(np.zeros(10), 1e6, 100)


def test_band_rms_of_a_flat_density():
    frequency = np.linspace(0, 1e6, 1001)
    assert model_records.band_rms(frequency, np.full_like(frequency, 4e-18), 1e3, 5e5) == pytest.approx(2e-9 * math.sqrt(499e3))


def test_band_with_no_points_fails():
    with pytest.raises(model_records.RecordError):
        model_records.band_rms(np.array([0.0, 1e6]), np.ones(2), 1e3, 5e5)


def test_sized_rms_has_the_log_integral():
    white, corner = 8e-9, 10e3
    assert model_records.sized_rms(white, 0.0, 1e3, 5e5) == pytest.approx(white * math.sqrt(499e3))
    assert model_records.sized_rms(white, corner, 1e3, 5e5) ** 2 == pytest.approx(white ** 2 * (499e3 + corner * math.log(500)))
    assert model_records.sized_density(white, corner, 10e3) == pytest.approx(white * math.sqrt(2))


def test_text_histogram_counts_and_outliers():
    rows = model_records.text_histogram([-150, -5, -5, 5, 200], np.array([-10.0, 0.0, 10.0]))
    assert [int(row.split("|")[1].split()[0]) for row in rows] == [1, 2, 1, 1]
    assert rows[0].strip().startswith("below -10") and rows[-1].strip().startswith("above 10")


def test_histogram_edges_hold_every_value():
    assert list(model_records.histogram_edges([-3.0, 4.0], width=10, span=20)) == [-20, -10, 0, 10, 20]
    edges = model_records.histogram_edges([-107.85, 111.73])
    assert edges[0] == -110 and edges[-1] == 120


def test_plot_is_a_small_png(tmp_path):
    path = tmp_path / "plots" / "calibration.png"
    values = np.random.default_rng(3).normal(0, 40, 2000)
    model_records.plot_histogram(values, model_records.histogram_edges(values), path, "test")
    assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert path.stat().st_size < model_records.PLOT_LIMIT_BYTES


# Document

def test_sections_keep_their_order_and_are_replaced():
    text = model_records.replace_section("", "calibration", "## C\nfirst")
    text = model_records.replace_section(text, "linearity", "## L")
    text = model_records.replace_section(text, "calibration", "## C\nsecond")
    assert text.startswith("# Model records")
    assert text.index("## L") < text.index("## C")
    assert "second" in text and "first" not in text
    assert text.count("<!-- record calibration -->") == 1


def test_missing_run_is_written_as_a_failure(tmp_path):
    doc = tmp_path / "records.md"
    status = model_records.main(["linearity", "--run", str(tmp_path / "absent"), "--doc", str(doc),
                                 "--work", str(tmp_path / "work")])
    text = doc.read_text()
    assert status == 2
    assert "The record failed" in text and "no such run folder" in text


def test_linearity_record_names_its_run(tmp_path):
    folder = make_run(tmp_path / "run", origin=origin_text())
    doc = tmp_path / "records.md"
    status = model_records.main(["linearity", "--run", str(folder), "--doc", str(doc), "--work", str(tmp_path / "work")])
    text = doc.read_text()
    assert status == 0
    assert COMMIT in text and "| model_weight_6_uv | 7996.68 | WEIGHT_6 | 0.00799668 |" in text
    assert "Check: the transfer is a straight line at every gain (best-fit distance under 1e-4 %): met." in text
