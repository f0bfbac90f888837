import math

import numpy as np
import pytest

from cavel_meas.acmeas import cutoff_hz, gain_db_at, rejection_db, ripple_db

F = np.logspace(6, 10, 201)
FC = 1e9


def butterworth(f, order=5, fc=FC):
    s = 1j * f / fc
    poles = [np.exp(1j * math.pi * (2 * k + order + 1) / (2 * order)) for k in range(order)]
    H = np.ones_like(s)
    for pole in poles:
        H = H / (s - pole) * (-pole)
    return H


def butterworth_cutoff(ref_hz, order=5, fc=FC):
    # the frequency 3 dB below the gain at ref_hz
    r = (ref_hz / fc) ** (2 * order)
    return fc * ((1 + r) * 10 ** 0.3 - 1) ** (1 / (2 * order))


def exact_cutoff(response, ref_hz):
    # bisection on the analytic response, far finer than the sampled grid
    target = 20 * math.log10(abs(response(np.array([ref_hz]))[0])) - 3
    low, high = ref_hz, 10 * FC
    for _ in range(200):
        middle = math.sqrt(low * high)
        if 20 * math.log10(abs(response(np.array([middle]))[0])) > target:
            low = middle
        else:
            high = middle
    return low


def chebyshev_magnitude(f, ripple_db_value=0.5, order=5, fp=FC):
    epsilon2 = 10 ** (ripple_db_value / 10) - 1
    x = f / fp
    T = np.where(x <= 1, np.cos(order * np.arccos(np.minimum(x, 1))),
                 np.cosh(order * np.arccosh(np.maximum(x, 1))))
    return 1 / np.sqrt(1 + epsilon2 * T ** 2)


def test_butterworth_formula_is_right():
    assert abs(butterworth(np.array([FC]))[0]) == pytest.approx(1 / math.sqrt(2), rel=1e-12)
    assert exact_cutoff(butterworth, 10e6) == pytest.approx(butterworth_cutoff(10e6), rel=1e-9)


def test_cutoff_of_butterworth():
    assert cutoff_hz(F, butterworth(F)) == pytest.approx(butterworth_cutoff(10e6), rel=2e-4)


def test_cutoff_is_relative_to_gain_at_reference():
    H = 0.5 * butterworth(F, fc=200e6)
    assert cutoff_hz(F, H) == pytest.approx(butterworth_cutoff(10e6, fc=200e6), rel=5e-4)
    shifted = butterworth_cutoff(180e6, fc=200e6)
    assert shifted > 1.05 * 200e6
    assert cutoff_hz(F, H, ref_hz=180e6) == pytest.approx(shifted, rel=5e-4)


def test_cutoff_ignores_roll_off_below_reference():
    def response(f):
        return butterworth(f) * (1j * f / 2e6) / (1 + 1j * f / 2e6)

    assert gain_db_at(F, response(F), 2e6) < -2.9
    expected = exact_cutoff(response, 10e6)
    assert expected > 1.005 * butterworth_cutoff(10e6)
    assert cutoff_hz(F, response(F)) == pytest.approx(expected, rel=1e-3)


def test_cutoff_takes_first_fall_and_interpolates_in_log_f():
    f = np.array([1e7, 2e7, 4e7, 8e7, 16e7])
    gain_db = np.array([0.0, -1.0, -4.0, -2.0, -6.0])
    H = 10 ** (gain_db / 20)
    assert cutoff_hz(f, H) == pytest.approx(2e7 * 2 ** (2 / 3), rel=1e-12)


def test_gain_interpolates_in_log_f():
    f = np.array([1e6, 1e8])
    H = np.array([1.0, 0.1])
    assert gain_db_at(f, H, 1e7) == pytest.approx(-10.0, abs=1e-12)


def test_ripple_of_chebyshev_passband():
    f = np.logspace(7, 10, 6001)
    assert ripple_db(f, chebyshev_magnitude(f), 10e6, 0.95 * FC) == pytest.approx(0.5, abs=0.005)


def test_ripple_includes_interpolated_band_edges():
    f = np.array([1.0, 10.0, 100.0, 1000.0])
    H = 10 ** (np.array([0.0, -1.0, -2.0, -10.0]) / 20)
    assert ripple_db(f, H, math.sqrt(10), 10 ** 2.5) == pytest.approx(5.5, abs=1e-12)
    assert ripple_db(f, H, 10.0, 100.0) == pytest.approx(1.0, abs=1e-12)


def test_rejection_of_butterworth_at_twice_cutoff():
    expected = 10 * math.log10(1 + 2 ** 10) - 10 * math.log10(1 + 0.01 ** 10)
    assert rejection_db(F, butterworth(F), FC) == pytest.approx(expected, abs=0.01)
    assert rejection_db(F, butterworth(F), FC / 2) == pytest.approx(10 * math.log10(2), abs=0.01)


def test_response_that_never_falls_fails():
    with pytest.raises(ValueError, match="never falls"):
        cutoff_hz(F, np.ones(F.size))


def test_frequency_outside_data_fails():
    with pytest.raises(ValueError, match="outside the data"):
        rejection_db(F, butterworth(F), 6e9)
    with pytest.raises(ValueError, match="outside the data"):
        gain_db_at(F, butterworth(F), 1e5)
    with pytest.raises(ValueError, match="outside the data"):
        ripple_db(F, butterworth(F), 1e5, 1e9)


def test_nan_in_response_fails():
    H = butterworth(F)
    H[100] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        cutoff_hz(F, H)


def test_zero_response_fails():
    H = butterworth(F)
    H[150] = 0
    with pytest.raises(ValueError, match="zero"):
        ripple_db(F, H, 1e7, 1e9)


def test_short_or_unsorted_data_fails():
    with pytest.raises(ValueError):
        cutoff_hz([], [])
    with pytest.raises(ValueError, match="fewer than two"):
        gain_db_at([1e7], [1.0], 1e7)
    with pytest.raises(ValueError, match="increasing"):
        gain_db_at(F[::-1], butterworth(F), 1e8)
    with pytest.raises(ValueError, match="empty"):
        ripple_db(F, butterworth(F), 1e9, 1e7)
