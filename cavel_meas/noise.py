import numpy as np


def _loglog(f, density, edge):
    upper = int(np.searchsorted(f, edge))
    if f[upper] == edge:
        return density[upper]
    lower = upper - 1
    fraction = np.log(edge / f[lower]) / np.log(f[upper] / f[lower])
    return float(np.exp(np.log(density[lower]) + fraction * np.log(density[upper] / density[lower])))


def integrate_noise(f, density, f_lo, f_hi):
    """Rms voltage of a noise density in V/sqrt(Hz) from f_lo to f_hi.

    The density squared is integrated by the trapezoid rule over the points
    inside the band, with its values at the band edges interpolated in
    log-log. The band must lie inside the data.
    """
    f = np.asarray(f, dtype=float)
    density = np.asarray(density, dtype=float)
    if f.ndim != 1 or density.ndim != 1 or f.size != density.size:
        raise ValueError("frequency and density must be one-dimensional arrays of equal length")
    if f.size < 2:
        raise ValueError("noise data has fewer than two points")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(density))):
        raise ValueError("noise data holds NaN or infinite values")
    if np.any(f <= 0) or np.any(np.diff(f) <= 0):
        raise ValueError("frequencies must be positive and increasing")
    if np.any(density <= 0):
        raise ValueError("noise density must be positive")
    if not (np.isfinite(f_lo) and np.isfinite(f_hi)) or not f_lo < f_hi:
        raise ValueError(f"band {f_lo!r} to {f_hi!r} Hz is empty")
    if f_lo < f[0] or f_hi > f[-1]:
        raise ValueError(
            f"band {f_lo:g} to {f_hi:g} Hz is not inside the data ({f[0]:g} to {f[-1]:g} Hz)")

    inside = (f > f_lo) & (f < f_hi)
    band = np.concatenate(([f_lo], f[inside], [f_hi]))
    values = np.concatenate(([_loglog(f, density, f_lo)], density[inside], [_loglog(f, density, f_hi)]))
    power = values ** 2
    return float(np.sqrt(np.sum(0.5 * (power[1:] + power[:-1]) * np.diff(band))))
