"""Noise density and integrated noise"""

import math

import numpy as np
import pytest

from cesloadbuffer import measure, post
from cesloadbuffer.measure import MeasurementError

FREQUENCY = np.logspace(0, 7, 351)
WHITE = 10e-9
CORNER = 2e3


def white_and_flicker(frequency):
    """Density in V/rtHz of WHITE with a flicker corner at CORNER."""
    return WHITE * np.sqrt(1 + CORNER / np.asarray(frequency))


def band_power(low, high):
    return WHITE**2 * ((high - low) + CORNER * math.log(high / low))


def test_density_at_grid_point():
    density = white_and_flicker(FREQUENCY)
    assert measure.noise_density_at(FREQUENCY, density, 1e4) == pytest.approx(WHITE * math.sqrt(1.2), rel=1e-12)


def test_density_between_points_is_log_log():
    density = 3e-6 / np.sqrt(FREQUENCY)
    for at in [13.7, 1234.5, 9.9e6]:
        assert measure.noise_density_at(FREQUENCY, density, at) == pytest.approx(3e-6 / math.sqrt(at), rel=1e-9)


def test_density_of_white_and_flicker_between_points():
    density = white_and_flicker(FREQUENCY)
    for at in [15.0, 2.5e3, 70e3]:
        expected = float(white_and_flicker(at))
        assert measure.noise_density_at(FREQUENCY, density, at) == pytest.approx(expected, rel=1e-3)


def test_white_noise_integral_is_exact():
    density = np.full_like(FREQUENCY, WHITE)
    assert measure.integrated_noise(FREQUENCY, density, 10, 1e5) == pytest.approx(
        WHITE * math.sqrt(1e5 - 10), rel=1e-12
    )


def test_white_and_flicker_integral():
    density = white_and_flicker(FREQUENCY)
    expected = math.sqrt(band_power(10, 1e5))
    assert measure.integrated_noise(FREQUENCY, density, 10, 1e5) == pytest.approx(expected, rel=2e-3)


def test_flicker_dominated_band():
    density = white_and_flicker(FREQUENCY)
    expected = math.sqrt(band_power(3.3, 470))
    assert measure.integrated_noise(FREQUENCY, density, 3.3, 470) == pytest.approx(expected, rel=2e-3)


def test_integral_needs_data_over_the_band():
    density = white_and_flicker(FREQUENCY)
    with pytest.raises(MeasurementError, match="do not cover"):
        measure.integrated_noise(FREQUENCY[60:], density[60:], 10, 1e5)
    with pytest.raises(MeasurementError, match="do not cover"):
        measure.integrated_noise(FREQUENCY[:200], density[:200], 10, 1e5)
    with pytest.raises(MeasurementError, match="do not cover"):
        measure.noise_density_at(FREQUENCY, density, 2e7)


def test_empty_band_raises():
    density = white_and_flicker(FREQUENCY)
    with pytest.raises(MeasurementError, match="is empty"):
        measure.integrated_noise(FREQUENCY, density, 1e5, 10)


def test_non_positive_density_raises():
    density = white_and_flicker(FREQUENCY)
    density[100] = 0
    with pytest.raises(MeasurementError, match="must be positive"):
        measure.integrated_noise(FREQUENCY, density, 10, 1e5)


def test_post_prints_noise_figures(tmp_path, capsys):
    measure.write_wrdata(
        tmp_path / "noise.txt", "frequency", FREQUENCY, {"inoise_spectrum": white_and_flicker(FREQUENCY)}
    )

    assert post.main(["noise", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert list(printed) == ["vn_10k_nv", "vn_int_uv"]
    assert float(printed["vn_10k_nv"]) == pytest.approx(10 * math.sqrt(1.2), rel=1e-5)
    assert float(printed["vn_int_uv"]) == pytest.approx(math.sqrt(band_power(10, 1e5)) * 1e6, rel=2e-3)


def test_post_rejects_two_density_vectors(tmp_path, capsys):
    density = white_and_flicker(FREQUENCY)
    measure.write_wrdata(
        tmp_path / "noise.txt", "frequency", FREQUENCY, {"inoise_spectrum": density, "onoise_spectrum": density}
    )

    assert post.main(["noise", str(tmp_path)]) == 1
    error = capsys.readouterr().err
    assert len(error.splitlines()) == 1
    assert "expected one density vector, found 2" in error


def test_post_rejects_sweep_that_stops_short(tmp_path, capsys):
    short = FREQUENCY[FREQUENCY < 5e4]
    measure.write_wrdata(tmp_path / "noise.txt", "frequency", short, {"inoise_spectrum": white_and_flicker(short)})

    assert post.main(["noise", str(tmp_path)]) == 1
    assert "do not cover" in capsys.readouterr().err
