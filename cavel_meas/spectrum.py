import numpy as np


def _transient(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.ndim != 1 or t.size != v.size:
        raise ValueError("time and value must be one-dimensional arrays of equal length")
    if t.size < 2:
        raise ValueError("waveform has fewer than two samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("waveform holds NaN or infinite values")
    if np.any(np.diff(t) < 0):
        raise ValueError("time axis is not increasing")
    return t, v


def tone_amplitudes(t, v, f0, periods, harmonics=(1, 2, 3), points_per_period=1024):
    """Peak amplitudes of the harmonics of f0 over the last whole periods.

    The window ends at the last sample and is resampled uniformly by linear
    interpolation before the mean is removed and the FFT taken.
    """
    t, v = _transient(t, v)
    if not np.isfinite(f0) or f0 <= 0:
        raise ValueError(f"tone frequency must be positive, not {f0!r}")
    if int(periods) != periods or periods < 1:
        raise ValueError(f"periods must be a positive whole number, not {periods!r}")
    periods = int(periods)
    harmonics = tuple(harmonics)
    if not harmonics or any(int(h) != h or h < 1 for h in harmonics):
        raise ValueError(f"harmonics must be positive whole numbers, not {harmonics!r}")
    highest = int(max(harmonics))
    if points_per_period < max(64, 4 * highest):
        raise ValueError(f"{points_per_period} points a period is too coarse")

    span = periods / f0
    start = t[-1] - span
    if start < t[0] - 1e-12 * span:
        raise ValueError(
            f"waveform covers {(t[-1] - t[0]) * f0:.3g} periods, {periods} are needed")
    inside = np.count_nonzero(t >= start)
    needed = max(16, 4 * highest) * periods
    if inside < needed:
        raise ValueError(f"only {inside} samples in the window, at least {needed} are needed")

    # a fine grid keeps clock products near a multiple of the grid rate from
    # folding onto a low harmonic
    count = periods * points_per_period
    grid = start + span * np.arange(count) / count
    samples = np.interp(grid, t, v)
    samples = samples - samples.mean()
    spectrum = np.fft.rfft(samples)
    return [2.0 * abs(spectrum[int(h) * periods]) / count for h in harmonics]


def _ratio_db(numerator, denominator, what):
    if denominator <= 0:
        raise ValueError(f"{what}: the reference tone has zero amplitude")
    if numerator <= 0:
        raise ValueError(f"{what}: the measured tone has zero amplitude")
    return 20.0 * np.log10(numerator / denominator)


def hd3_dbc(t, v, f0, periods):
    """Third harmonic over the fundamental in dB."""
    first, third = tone_amplitudes(t, v, f0, periods, harmonics=(1, 3))
    return float(_ratio_db(third, first, "hd3"))


def tone_ratio_db(t, v, f_a, f_b, f_common, periods):
    """20 log10 of A(f_a) / A(f_b), both whole multiples of f_common."""
    orders = []
    for frequency in (f_a, f_b):
        if not np.isfinite(frequency) or frequency <= 0 or not np.isfinite(f_common) or f_common <= 0:
            raise ValueError("tone frequencies must be positive")
        order = frequency / f_common
        if abs(order - round(order)) > 1e-6 * order or round(order) < 1:
            raise ValueError(f"{frequency:g} Hz is not a whole multiple of {f_common:g} Hz")
        orders.append(int(round(order)))
    if orders[0] == orders[1]:
        raise ValueError("the two tones are the same frequency")
    first, second = tone_amplitudes(t, v, f_common, periods, harmonics=tuple(orders),
                                    points_per_period=max(1024, 8 * max(orders)))
    return float(_ratio_db(first, second, "tone ratio"))
