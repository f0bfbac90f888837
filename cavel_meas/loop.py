"""Loop gain by Middlebrook's double injection.

The loop is broken between node x, the output of the stage before the
break, and node y, the input of the stage after it. The bench places two
0 V sources and a current source at the break and runs AC twice:

    vsx x j dc 0 ac {vac}
    vsy j y dc 0
    iinj 0 j dc 0 ac {iac}

Voltage run (vac = 1, iac = 0): Tv = -v(x) / v(y).
Current run (vac = 0, iac = 1): Ti = -i(vsx) / i(vsy).

ngspice's i(vname) flows from the first node of vname to the second, so
both currents are taken from x towards y. Neither ratio depends on the
polarity of the injected signal. With these ratios middlebrook() returns T
for which a negative-feedback loop is real and positive at low frequency,
and the phase margin is 180 deg plus the phase of T at unity gain.
"""

import numpy as np


def _response(f, T):
    f = np.asarray(f, dtype=float)
    T = np.asarray(T, dtype=complex)
    if f.ndim != 1 or T.ndim != 1 or f.size != T.size:
        raise ValueError("frequency and loop gain must be one-dimensional arrays of equal length")
    if f.size < 2:
        raise ValueError("loop gain has fewer than two points")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(T))):
        raise ValueError("loop gain data holds NaN or infinite values")
    if np.any(f <= 0) or np.any(np.diff(f) <= 0):
        raise ValueError("frequencies must be positive and increasing")
    if np.any(T == 0):
        raise ValueError("loop gain is exactly zero at some frequency")
    return f, T


def middlebrook(v_ratio, i_ratio):
    """T = (Tv Ti - 1) / (Tv + Ti + 2) from the two runs above."""
    v_ratio = np.asarray(v_ratio, dtype=complex)
    i_ratio = np.asarray(i_ratio, dtype=complex)
    if v_ratio.shape != i_ratio.shape:
        raise ValueError("voltage and current ratios differ in length")
    if v_ratio.size == 0:
        raise ValueError("no loop data")
    if not (np.all(np.isfinite(v_ratio)) and np.all(np.isfinite(i_ratio))):
        raise ValueError("injection ratios hold NaN or infinite values")
    denominator = v_ratio + i_ratio + 2.0
    if np.any(denominator == 0):
        raise ValueError("Tv + Ti + 2 is zero, so the injection data are inconsistent")
    return (v_ratio * i_ratio - 1.0) / denominator


def _crossing(f, T):
    f, T = _response(f, T)
    magnitude = np.abs(T)
    phase = np.degrees(np.unwrap(np.angle(T)))
    if magnitude[0] <= 1.0:
        raise ValueError(f"|T| starts at {magnitude[0]:.3g}, not above unity")
    if abs(phase[0]) > 135.0:
        raise ValueError(
            f"T has a phase of {phase[0]:.1f} deg at {f[0]:g} Hz, so the loop is not "
            "negative feedback in this convention (sign swapped?)")
    below = np.nonzero(magnitude < 1.0)[0]
    if below.size == 0:
        raise ValueError("|T| never falls below unity")
    upper = int(below[0])
    lower = upper - 1
    fraction = np.log(magnitude[lower]) / np.log(magnitude[lower] / magnitude[upper])
    log_f = np.log(f[lower]) + fraction * np.log(f[upper] / f[lower])
    crossing_phase = phase[lower] + fraction * (phase[upper] - phase[lower])
    return float(np.exp(log_f)), float(crossing_phase)


def unity_frequency(f, T):
    """First frequency where |T| falls through 1, interpolated in log f."""
    return _crossing(f, T)[0]


def phase_margin(f, T):
    """180 deg plus the phase of T at its first unity-gain crossing.

    |T| and the phase, unwrapped from the lowest frequency, are interpolated
    linearly in log f. A loop whose |T| starts at or below 1 or never falls
    through 1 raises ValueError, and so does one whose phase at the lowest
    frequency lies beyond +-135 deg, which is what a swapped sign gives.
    """
    return 180.0 + _crossing(f, T)[1]


def reaches_unity(f, T):
    """True where |T| rises above 1 anywhere in the data, so the loop has a unity crossing and a margin.

    A loop that stays below unity can't oscillate; its largest |T| is its gain margin's measure.
    """
    _, T = _response(f, T)
    return bool(np.abs(T).max() > 1.0)


def largest_gain(f, T):
    """Largest |T| over the data."""
    _, T = _response(f, T)
    return float(np.abs(T).max())
