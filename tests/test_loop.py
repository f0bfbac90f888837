import math

import numpy as np
import pytest

from cavel_meas.loop import middlebrook, phase_margin, unity_frequency
from cavel_meas.rawfile import read_raw, vector
from cavel_meas.run import ngspice

F = np.logspace(1, 9, 161)


def two_pole(f, gain, f1, f2):
    return gain / ((1 + 1j * f / f1) * (1 + 1j * f / f2))


def two_pole_margin(gain, f1, f2):
    # |T| = 1 is a quadratic in f squared
    a = 1 / (f1 * f2) ** 2
    b = 1 / f1 ** 2 + 1 / f2 ** 2
    c = 1 - gain ** 2
    u = (-b + math.sqrt(b * b - 4 * a * c)) / (2 * a)
    crossing = math.sqrt(u)
    return crossing, 180 - math.degrees(math.atan(crossing / f1) + math.atan(crossing / f2))


def test_phase_margin_of_two_pole_loop():
    crossing, margin = two_pole_margin(500, 1e3, 1e6)
    T = two_pole(F, 500, 1e3, 1e6)
    assert phase_margin(F, T) == pytest.approx(margin, abs=0.5)
    assert unity_frequency(F, T) == pytest.approx(crossing, rel=0.01)
    assert 60 < margin < 70


@pytest.mark.parametrize("f2", [3e5, 3e6])
def test_phase_margin_tracks_second_pole(f2):
    _crossing, margin = two_pole_margin(500, 1e3, f2)
    assert phase_margin(F, two_pole(F, 500, 1e3, f2)) == pytest.approx(margin, abs=0.5)


def test_middlebrook_recovers_loaded_loop_gain():
    # driving side: open-circuit voltage -G v(y) behind Zs; driven side: Zl to ground
    G = two_pole(F, 1000, 1e3, 1e12)
    Zs = 1e3 * (1 + 1j * F / 1e8)
    Zl = 1e3 / (1 + 1j * F / 1e6)
    v_ratio = G + Zs / Zl
    i_ratio = (G + 1) * Zl / Zs
    expected = G * Zl / (Zs + Zl)
    assert np.allclose(middlebrook(v_ratio, i_ratio), expected, rtol=1e-12)
    assert not np.allclose(middlebrook(1 / v_ratio, i_ratio), expected, rtol=1e-2)


LOOP_DECK = """\
* inverting transconductor into a pole, buffer with 1k output resistance, loaded break
g1 a 0 y 0 10m
r1 a 0 100k
c1 a 0 {c1}
e1 b 0 a 0 1
rs b x 1k
vsx x j dc 0 ac 1
vsy j y dc 0
iinj 0 j dc 0 ac 0
rl y 0 1k
cl y 0 {cl}
.control
ac dec 20 10 1e9
write voltage.raw v(x) v(y)
alter vsx acmag=0
alter iinj acmag=1
ac dec 20 10 1e9
write current.raw i(vsx) i(vsy)
.endc
.end
"""


def test_middlebrook_on_ngspice_injection_runs(tmp_path):
    c1 = 1 / (2 * math.pi * 1e3 * 100e3)
    cl = 1 / (2 * math.pi * 1e6 * 500)
    ngspice("loop check\n" + LOOP_DECK.format(c1=c1, cl=cl), str(tmp_path), "loop")
    voltage = read_raw(str(tmp_path / "voltage.raw"))[0]
    current = read_raw(str(tmp_path / "current.raw"))[0]["vectors"]
    f = voltage["vectors"]["frequency"]

    v_ratio = -vector(voltage, "x") / vector(voltage, "y")
    i_ratio = -current["i(vsx)"] / current["i(vsy)"]
    T = middlebrook(v_ratio, i_ratio)

    assert np.allclose(T, two_pole(f, 500, 1e3, 1e6), rtol=1e-6)
    _crossing, margin = two_pole_margin(500, 1e3, 1e6)
    assert phase_margin(f, T) == pytest.approx(margin, abs=0.5)


def test_first_crossing_is_taken():
    magnitude = np.interp(np.log10(F), [1, 4, 5, 6, 9], [2, 0.5, 2, 0.1, 0.01])
    phase = np.radians(np.interp(np.log10(F), [1, 4, 9], [0, -100, -170]))
    T = magnitude * np.exp(1j * phase)
    crossing = unity_frequency(F, T)
    assert crossing == pytest.approx(1e3, rel=0.02)
    assert phase_margin(F, T) == pytest.approx(180 - 100 * math.log10(crossing / 10) / 3, abs=0.5)


def test_phase_unwraps_past_minus_180():
    def loop(f):
        return two_pole(f, 1e4, 10, 1e3) / (1 + 1j * f / 3e3) ** 2

    dense = np.logspace(1, 9, 200001)
    crossing = dense[np.argmax(np.abs(loop(dense)) < 1)]
    phase = -sum(math.degrees(math.atan(crossing / pole)) for pole in (10, 1e3, 3e3, 3e3))
    margin = phase_margin(F, loop(F))
    assert phase < -180
    assert margin == pytest.approx(180 + phase, abs=0.5)


def test_loop_below_unity_fails():
    with pytest.raises(ValueError, match="not above unity"):
        phase_margin(F, two_pole(F, 0.8, 1e3, 1e6))


def test_loop_that_never_crosses_fails():
    with pytest.raises(ValueError, match="never falls"):
        phase_margin(F, two_pole(F, 1e7, 1e3, 1e9))


def test_swapped_sign_fails():
    with pytest.raises(ValueError, match="sign"):
        phase_margin(F, -two_pole(F, 500, 1e3, 1e6))


def test_nan_in_loop_gain_fails():
    T = two_pole(F, 500, 1e3, 1e6)
    T[50] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        phase_margin(F, T)
    with pytest.raises(ValueError, match="NaN"):
        middlebrook(np.array([np.nan]), np.array([1.0]))


def test_empty_or_mismatched_data_fails():
    with pytest.raises(ValueError):
        phase_margin([], [])
    with pytest.raises(ValueError, match="equal length"):
        unity_frequency(F[:-1], two_pole(F, 500, 1e3, 1e6))
    with pytest.raises(ValueError, match="differ"):
        middlebrook(np.ones(3), np.ones(2))
    with pytest.raises(ValueError, match="no loop data"):
        middlebrook([], [])


def test_loop_below_unity_has_no_crossing_and_a_largest_gain():
    from cavel_meas.loop import largest_gain, reaches_unity
    low = two_pole(F, 0.35, 1e3, 1e6)
    high = two_pole(F, 500, 1e3, 1e6)
    assert reaches_unity(F, low) is False
    assert reaches_unity(F, high) is True
    assert largest_gain(F, low) == pytest.approx(0.35, rel=1e-4)
    assert largest_gain(F, high) == pytest.approx(500, rel=1e-4)
    # a peaking loop that starts below unity still counts as reaching it
    assert reaches_unity(F, 0.5 + 0 * F + two_pole(F, 0.01, 1e8, 1e8) * 1e3) is True


def test_loop_checks_fail_on_garbled_data():
    from cavel_meas.loop import largest_gain, reaches_unity
    with pytest.raises(ValueError):
        reaches_unity(F[:10], two_pole(F, 0.35, 1e3, 1e6))
    with pytest.raises(ValueError):
        largest_gain(F, np.full(F.size, np.nan))
