import math

import numpy as np
import pytest

from cavel_meas.acmeas import check_density, cutoff_hz, gain_db_at, merged, passband_ripple_db, rejection_db, ripple_db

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


# a peaking biquad: poles and zeros at one frequency, so its gain peaks at exactly Qp / Qz there and is 1 far from it
PEAK_HZ = 10 ** 8.91
PEAK_QP, PEAK_QZ = 20.0, 18.0


def peaking(f):
    s = 1j * np.asarray(f) / PEAK_HZ
    return (s * s + s / PEAK_QZ + 1) / (s * s + s / PEAK_QP + 1)


def peak_ripple():
    return 20 * math.log10(PEAK_QP / PEAK_QZ) - 20 * math.log10(abs(peaking(np.array([10e6]))[0]))


def dense_segment(per_decade, lo=0.45 * FC, hi=1.15 * FC):
    return np.logspace(math.log10(lo), math.log10(hi), int(round(per_decade * math.log10(hi / lo))) + 1)


def test_peaking_formula_is_right():
    assert abs(peaking(np.array([PEAK_HZ]))[0]) == pytest.approx(PEAK_QP / PEAK_QZ, rel=1e-12)
    near = PEAK_HZ * np.array([0.999, 1.001])
    assert np.all(np.abs(peaking(near)) < PEAK_QP / PEAK_QZ)


def test_coarse_sweep_under_reads_a_narrow_edge_peak():
    # the peak lies midway between two points of the 50-point grid
    coarse = ripple_db(F, peaking(F), 10e6, 0.95 * FC)
    assert coarse < peak_ripple() - 0.3


def test_dense_read_gets_the_narrow_edge_peak():
    dense = dense_segment(1000)
    f, H = merged(F, peaking(F), dense, peaking(dense))
    assert passband_ripple_db(f, H, FC) == pytest.approx(peak_ripple(), abs=0.003)


def test_dense_read_refuses_a_coarse_sweep():
    with pytest.raises(ValueError, match="points a decade"):
        passband_ripple_db(F, peaking(F), FC)
    thin = dense_segment(400)
    f, H = merged(F, peaking(F), thin, peaking(thin))
    with pytest.raises(ValueError, match="points a decade"):
        passband_ripple_db(f, H, FC)


def test_dense_read_refuses_a_segment_short_of_the_band():
    # dense from 0.6 fc only, so the coarse steps below it are still inside 0.5 to 1.1 fc
    short = dense_segment(1000, lo=0.6 * FC)
    f, H = merged(F, peaking(F), short, peaking(short))
    with pytest.raises(ValueError, match="points a decade"):
        passband_ripple_db(f, H, FC)
    with pytest.raises(ValueError, match="does not reach"):
        check_density(short, 0.5 * FC, 1.1 * FC, 500)


def test_merged_keeps_only_the_dense_points_inside_the_segment():
    dense = dense_segment(1000)
    f, H = merged(F, np.ones(F.size), dense, 2 * np.ones(dense.size))
    assert np.all(np.diff(f) > 0)
    inside = (f >= dense[0]) & (f <= dense[-1])
    assert np.all(H[inside] == 2) and np.all(H[~inside] == 1)
    assert np.count_nonzero(inside) == dense.size


def test_merged_segment_outside_the_sweep_fails():
    with pytest.raises(ValueError, match="outside the coarse sweep"):
        merged(F, peaking(F), np.array([1e9, 2e10]), np.ones(2))
    with pytest.raises(ValueError, match="NaN"):
        dense = dense_segment(1000)
        merged(F, peaking(F), dense, np.full(dense.size, np.nan))
