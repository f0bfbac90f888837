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


def merged(f_coarse, H_coarse, f_dense, H_dense):
    """One response from a coarse sweep and a dense segment of it: inside the segment only its own points stay."""
    f_coarse, gain_coarse = _gain(f_coarse, H_coarse)
    f_dense, gain_dense = _gain(f_dense, H_dense)
    if f_dense[0] < f_coarse[0] or f_dense[-1] > f_coarse[-1]:
        raise ValueError(f"dense segment {f_dense[0]:g} to {f_dense[-1]:g} Hz lies outside the coarse sweep")
    outside = (f_coarse < f_dense[0]) | (f_coarse > f_dense[-1])
    f = np.concatenate((f_coarse[outside], f_dense))
    H = np.concatenate((np.asarray(H_coarse, dtype=complex)[outside], np.asarray(H_dense, dtype=complex)))
    order = np.argsort(f, kind="stable")
    return f[order], H[order]


def check_density(f, lo, hi, per_decade):
    """Fail unless the sweep reaches from lo to hi with no step wider than 1/per_decade of a decade."""
    f = np.asarray(f, dtype=float)
    if not 0 < lo < hi:
        raise ValueError(f"band {lo!r} to {hi!r} Hz is empty")
    if f.size < 2 or f[0] > lo or f[-1] < hi:
        raise ValueError(f"sweep does not reach from {lo:g} to {hi:g} Hz")
    first = np.searchsorted(f, lo, side="right") - 1
    last = np.searchsorted(f, hi, side="left")
    steps = np.diff(np.log10(f[first:last + 1]))
    # ngspice rounds its sweep points, so a step may exceed its nominal width by a little
    widest = float(steps.max())
    if widest > 1.01 / per_decade:
        raise ValueError(f"sweep has {1 / widest:.0f} points a decade between {lo:g} and {hi:g} Hz, "
                         f"at least {per_decade} needed")


# the band edge peak of the elliptic response is narrower than a 50-point step (4.7 %), so the ripple is read
# only where the sweep holds this many points a decade from 0.5 to 1.1 times the cutoff
RIPPLE_PER_DECADE = 500


def passband_ripple_db(f, H, fc, ref_hz=10e6, edge=0.95):
    """Ripple from ref_hz to edge times fc, from a sweep dense enough around the band edge."""
    if not np.isfinite(fc) or fc <= 0:
        raise ValueError(f"cutoff must be positive, not {fc!r}")
    check_density(f, 0.5 * fc, 1.1 * fc, RIPPLE_PER_DECADE)
    return ripple_db(f, H, ref_hz, edge * fc)
