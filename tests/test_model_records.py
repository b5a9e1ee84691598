import math

import numpy as np
import pytest

from elba import model_records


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


@pytest.mark.parametrize("offset_steps", [-70.0, -20.3, -0.2, 0.3, 7.8, 63.1, 80.0])
def test_ideal_code_is_nearest_zero(offset_steps):
    step = 124e-6
    offset = offset_steps * step
    in_use = [abs(offset + step * (64 - code) - step / 2) for code in range(128)]
    assert model_records.ideal_code(offset, step) == int(np.argmin(in_use))


def test_text_histogram_counts_and_outliers():
    rows = model_records.text_histogram([-150, -5, -5, 5, 200], np.array([-10.0, 0.0, 10.0]))
    assert [int(row.split("|")[1].split()[0]) for row in rows] == [1, 2, 1, 1]
    assert rows[0].strip().startswith("below -10") and rows[-1].strip().startswith("above 10")


def test_sections_keep_their_order_and_are_replaced():
    text = model_records.replace_section("", "calibration", "## C\nfirst")
    text = model_records.replace_section(text, "linearity", "## L")
    text = model_records.replace_section(text, "calibration", "## C\nsecond")
    assert text.startswith("# Model records")
    assert text.index("## L") < text.index("## C")
    assert "second" in text and "first" not in text
    assert text.count("<!-- record calibration -->") == 1
