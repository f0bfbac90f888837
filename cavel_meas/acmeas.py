import numpy as np


def _gain(f, H):
    f = np.asarray(f, dtype=float)
    H = np.asarray(H, dtype=complex)
    if f.ndim != 1 or H.ndim != 1 or f.size != H.size:
        raise ValueError("frequency and response must be one-dimensional arrays of equal length")
    if f.size < 2:
        raise ValueError("response has fewer than two points")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(H))):
        raise ValueError("response holds NaN or infinite values")
    if np.any(f <= 0) or np.any(np.diff(f) <= 0):
        raise ValueError("frequencies must be positive and increasing")
    magnitude = np.abs(H)
    if np.any(magnitude == 0):
        raise ValueError("response is exactly zero at some frequency")
    return f, 20.0 * np.log10(magnitude)


def _at(f, gain, f0):
    if not np.isfinite(f0) or not f[0] <= f0 <= f[-1]:
        raise ValueError(f"{f0!r} Hz is outside the data ({f[0]:g} to {f[-1]:g} Hz)")
    return float(np.interp(np.log(f0), np.log(f), gain))


def gain_db_at(f, H, f0):
    """Gain in dB at f0, interpolated linearly in log f."""
    f, gain = _gain(f, H)
    return _at(f, gain, f0)


def cutoff_hz(f, H, ref_hz=10e6, drop_db=3.0):
    """First frequency above ref_hz where the gain is drop_db below its value at ref_hz."""
    f, gain = _gain(f, H)
    target = _at(f, gain, ref_hz) - drop_db

    previous_f, previous_gain = ref_hz, target + drop_db
    for frequency, value in zip(f, gain):
        if frequency <= ref_hz:
            continue
        if value <= target:
            fraction = (previous_gain - target) / (previous_gain - value)
            return float(np.exp(np.log(previous_f) + fraction * np.log(frequency / previous_f)))
        previous_f, previous_gain = frequency, value
    raise ValueError(f"gain never falls {drop_db:g} dB below its value at {ref_hz:g} Hz")


def ripple_db(f, H, lo, hi):
    """Largest minus smallest gain in dB from lo to hi, end points included."""
    f, gain = _gain(f, H)
    if not lo < hi:
        raise ValueError(f"band {lo!r} to {hi!r} Hz is empty")
    inside = gain[(f > lo) & (f < hi)]
    values = np.concatenate(([_at(f, gain, lo), _at(f, gain, hi)], inside))
    return float(values.max() - values.min())


def rejection_db(f, H, fc, ref_hz=10e6):
    """Gain at ref_hz over the gain at twice fc, in dB (positive when rejected)."""
    f, gain = _gain(f, H)
    if not np.isfinite(fc) or fc <= 0:
        raise ValueError(f"cutoff must be positive, not {fc!r}")
    return _at(f, gain, ref_hz) - _at(f, gain, 2.0 * fc)
