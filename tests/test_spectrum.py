import math

import numpy as np
import pytest

from cavel_meas.spectrum import hd3_dbc, tone_amplitudes, tone_ratio_db

F0 = 100e6
A1 = 0.1
HD3_DB = -43.5
A2 = 2e-3
A3 = A1 * 10 ** (HD3_DB / 20)


def jittered_axis(periods, points_per_period, start=0.37e-9, seed=1):
    # steps between 0.2 and 1.8 of the mean, like a transient with a varying timestep
    rng = np.random.default_rng(seed)
    mean = 1 / (F0 * points_per_period)
    steps = mean * rng.uniform(0.2, 1.8, int(periods * points_per_period * 1.05))
    t = start + np.concatenate(([0.0], np.cumsum(steps)))
    return t[t <= start + periods / F0]


def tone(t, third=A3):
    w = 2 * math.pi * F0
    return (0.45 + A1 * np.sin(w * t + 0.3) + A2 * np.sin(2 * w * t + 1.0)
            + third * np.sin(3 * w * t + 0.7) + 1e-4 * np.sin(7 * w * t))


def test_hd3_of_known_third_harmonic_on_jittered_axis():
    t = jittered_axis(6.3, 400)
    assert hd3_dbc(t, tone(t), F0, 4) == pytest.approx(HD3_DB, abs=0.1)


def test_amplitudes_are_peak_volts():
    t = jittered_axis(6.3, 400)
    first, second, third = tone_amplitudes(t, tone(t), F0, 4)
    assert first == pytest.approx(A1, rel=1e-3)
    assert second == pytest.approx(A2, rel=1e-2)
    assert third == pytest.approx(A3, rel=1e-2)


def test_only_the_last_periods_are_used():
    t = jittered_axis(8.5, 400)
    early = t < t[-1] - 4.2 / F0
    v = np.where(early, tone(t, third=30 * A3), tone(t))
    assert hd3_dbc(t, v, F0, 4) == pytest.approx(HD3_DB, abs=0.1)
    assert hd3_dbc(t, v, F0, 8) > HD3_DB + 10


def test_tone_ratio_in_both_orders():
    t = jittered_axis(5.2, 2000)
    w = 2 * math.pi * F0
    v = 0.2 * np.sin(w * t) + 2e-3 * np.sin(20 * w * t + 0.4)
    assert tone_ratio_db(t, v, 2e9, 100e6, 100e6, 4) == pytest.approx(-40.0, abs=0.05)
    assert tone_ratio_db(t, v, 100e6, 2e9, 100e6, 4) == pytest.approx(40.0, abs=0.05)


def test_tone_not_on_the_common_grid_fails():
    t = jittered_axis(5.2, 400)
    with pytest.raises(ValueError, match="whole multiple"):
        tone_ratio_db(t, tone(t), 250e6, 100e6, 100e6, 4)


def test_record_shorter_than_the_window_fails():
    t = jittered_axis(3.5, 400)
    with pytest.raises(ValueError, match="periods"):
        hd3_dbc(t, tone(t), F0, 4)


def test_sparse_record_fails():
    t = jittered_axis(6.3, 10)
    with pytest.raises(ValueError, match="samples in the window"):
        hd3_dbc(t, tone(t), F0, 4)


def test_nan_sample_fails():
    t = jittered_axis(6.3, 400)
    v = tone(t)
    v[-10] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        hd3_dbc(t, v, F0, 4)


def test_time_running_backwards_fails():
    t = jittered_axis(6.3, 400)
    t[100], t[101] = t[101], t[100]
    with pytest.raises(ValueError, match="increasing"):
        hd3_dbc(t, tone(t), F0, 4)


def test_flat_signal_fails():
    t = jittered_axis(6.3, 400)
    with pytest.raises(ValueError, match="zero amplitude"):
        hd3_dbc(t, np.full(t.size, 0.45), F0, 4)


def test_empty_and_mismatched_inputs_fail():
    with pytest.raises(ValueError):
        hd3_dbc([], [], F0, 4)
    with pytest.raises(ValueError, match="equal length"):
        hd3_dbc([0.0, 1.0, 2.0], [0.0, 1.0], F0, 1)
    t = jittered_axis(6.3, 400)
    with pytest.raises(ValueError, match="whole number"):
        hd3_dbc(t, tone(t), F0, 2.5)
