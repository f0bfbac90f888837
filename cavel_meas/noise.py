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


def _noise_entries(log_text, prefix):
    if not isinstance(log_text, str):
        raise ValueError("log text is not a string")
    entries = []
    for line in log_text.splitlines():
        line = line.strip()
        if not line.lower().startswith(prefix):
            continue
        name, separator, text = line.partition("=")
        name = name.strip()[len(prefix):].lower()
        if not separator or not name:
            raise ValueError(f"garbled noise line: {line}")
        try:
            value = float(text.split()[0])
        except (IndexError, ValueError):
            raise ValueError(f"garbled noise line: {line}") from None
        if not np.isfinite(value) or value < 0:
            raise ValueError(f"noise of {name} is {value}")
        entries.append((name, value))
    if not entries:
        raise ValueError(f"no {prefix}<device> lines in the log")
    names = sorted({name for name, _ in entries})
    owner = {}
    for index, name in enumerate(names):
        # every name that extends this one follows it at once in sorted order
        for other in names[index + 1:]:
            if not other.startswith(name):
                break
            if other.startswith(name + "_") and other not in owner:
                owner[other] = name
    return entries, owner


def device_totals(log_text, prefix="onoise_total_"):
    """Integrated noise of each device from ngspice's noise2 plot, printed with 'print all'.

    ngspice lists every device's total as prefix + name and every noise
    generator inside it as prefix + name + '_' + generator. A device's noise
    is the root sum of squares of its generators, because ngspice's own
    total of an OSDI device (PSP, r3_cmc) does not add up from them; a
    device listed with no generator keeps its total. The PSP model lists one
    generator name twice with different values, so generators may repeat.
    Returns {device: rms volts}. A listing with no device, a value that is
    not a finite non-negative number, or a device listed twice fails.
    """
    entries, owner = _noise_entries(log_text, prefix)
    totals, power = {}, {}
    for name, value in entries:
        if name in owner:
            device = owner[name]
            power[device] = power.get(device, 0.0) + value ** 2
        elif name in totals:
            raise ValueError(f"noise of {name} is listed twice")
        else:
            totals[name] = value
    return {name: float(np.sqrt(power[name])) if name in power else value for name, value in totals.items()}


def generator_totals(log_text, prefix="onoise_total_"):
    """Integrated noise of each kind of generator (rb, ic, body thermal noise ...) over every device."""
    entries, owner = _noise_entries(log_text, prefix)
    power = {}
    for name, value in entries:
        if name in owner:
            kind = name[len(owner[name]) + 1:]
            power[kind] = power.get(kind, 0.0) + value ** 2
    if not power:
        raise ValueError("no noise generators listed")
    return {kind: float(np.sqrt(value)) for kind, value in power.items()}


def shares(contributions, total):
    """Each contribution's share of the total noise power, in per cent, largest first.

    contributions maps a name to an rms voltage; total is the rms of the
    whole output. The shares may fall short of 100 % where some
    contributions are left out, but can't exceed it by more than rounding.
    """
    total = float(total)
    if not np.isfinite(total) or total <= 0:
        raise ValueError(f"total noise is {total}")
    if not contributions:
        raise ValueError("no contributions")
    result = []
    for name, value in contributions.items():
        value = float(value)
        if not np.isfinite(value) or value < 0:
            raise ValueError(f"noise of {name} is {value}")
        result.append((name, 100.0 * value ** 2 / total ** 2))
    if sum(share for _, share in result) > 100.0 * (1 + 1e-6):
        raise ValueError("contributions add up to more than the total noise power")
    return sorted(result, key=lambda item: (-item[1], item[0]))
