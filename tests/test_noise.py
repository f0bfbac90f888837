import math

import numpy as np
import pytest

from cavel_meas.noise import integrate_noise

# ngspice's .noise dec 10 from 100 kHz to 10 GHz; band edges fall between points
F = np.logspace(5, 10, 51)


def test_white_density_over_band():
    density = np.full(F.size, 12e-9)
    expected = 12e-9 * math.sqrt(1.04e9 - 1.3e6)
    assert integrate_noise(F, density, 1.3e6, 1.04e9) == pytest.approx(expected, rel=1e-12)


def test_rising_density_uses_log_log_edges():
    # density ~ sqrt(f) gives a linear power density, which the trapezoid rule and
    # log-log edges integrate exactly
    k = 1e-12
    density = k * np.sqrt(F)
    expected = k * math.sqrt((1.04e9 ** 2 - 1.3e6 ** 2) / 2)
    assert integrate_noise(F, density, 1.3e6, 1.04e9) == pytest.approx(expected, rel=1e-9)


def test_band_on_data_points_and_full_range():
    density = np.full(F.size, 5e-9)
    assert integrate_noise(F, density, F[0], F[-1]) == pytest.approx(5e-9 * math.sqrt(F[-1] - F[0]), rel=1e-12)


def test_only_the_band_counts():
    density = np.where(F < 0.8e9, 10e-9, 1e-6)
    low = integrate_noise(F, density, 1e6, 0.79e9)
    assert low == pytest.approx(10e-9 * math.sqrt(0.789e9), rel=1e-9)


def test_band_outside_data_fails():
    density = np.full(F.size, 12e-9)
    with pytest.raises(ValueError, match="not inside"):
        integrate_noise(F, density, 1e6, 2e10)
    with pytest.raises(ValueError, match="not inside"):
        integrate_noise(F, density, 1e4, 1e9)


def test_reversed_band_fails():
    with pytest.raises(ValueError, match="empty"):
        integrate_noise(F, np.full(F.size, 12e-9), 1e9, 1e6)


def test_nan_density_fails():
    density = np.full(F.size, 12e-9)
    density[20] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        integrate_noise(F, density, 1e6, 1e9)


def test_zero_density_fails():
    density = np.full(F.size, 12e-9)
    density[20] = 0.0
    with pytest.raises(ValueError, match="positive"):
        integrate_noise(F, density, 1e6, 1e9)


def test_empty_or_short_data_fails():
    with pytest.raises(ValueError):
        integrate_noise([], [], 1e6, 1e9)
    with pytest.raises(ValueError, match="fewer than two"):
        integrate_noise([1e6], [1e-9], 1e6, 1e6)


def test_unsorted_frequencies_fail():
    f = F.copy()
    f[[10, 11]] = f[[11, 10]]
    with pytest.raises(ValueError, match="increasing"):
        integrate_noise(f, np.full(F.size, 12e-9), 1e6, 1e9)
