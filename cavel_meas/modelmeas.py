import numpy as np

CAPACITOR_KINDS = ("cap_cmim", "cap_bank", "cap_bank_float")


def subckt_capacitors(text, name):
    """Capacitor instances of one subcircuit: (instance, nets, kind, parameter text), continuation lines joined."""
    if not isinstance(text, str) or not text.strip():
        raise ValueError("netlist text is empty")
    lines = []
    for raw in text.splitlines():
        stripped = raw.split(";", 1)[0].strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise ValueError("continuation line with nothing to continue")
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)

    body = None
    closed = False
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if body is not None and not closed:
                raise ValueError(f"subcircuit {name} has no .ends before the next .subckt")
            if len(words) > 1 and words[1].lower() == name.lower():
                if body is not None:
                    raise ValueError(f"subcircuit {name} is defined twice")
                body = []
        elif keyword == ".ends":
            if body is not None and not closed:
                if len(words) > 1 and words[1].lower() != name.lower():
                    raise ValueError(f".ends {words[1]} closes subcircuit {name}")
                closed = True
        elif body is not None and not closed:
            body.append(line)
    if body is None:
        raise ValueError(f"no subcircuit {name}")
    if not closed:
        raise ValueError(f"subcircuit {name} has no .ends")

    found = []
    for line in body:
        words = line.split()
        if not words[0].lower().startswith("x"):
            continue
        positional = [word for word in words[1:] if "=" not in word]
        kind = positional[-1].lower()
        if kind not in CAPACITOR_KINDS:
            continue
        parameters = " ".join(word for word in words[1:] if "=" in word)
        if not parameters:
            raise ValueError(f"{words[0]}: capacitor without a size")
        found.append((words[0].lower(), [net.lower() for net in positional[:-1]], kind, parameters))
    if not found:
        raise ValueError(f"subcircuit {name} holds no capacitor")
    return found


def side_capacitors(capacitors, nodes):
    """The capacitors of one side of a differential ladder, renamed to the model's node names.

    nodes maps the positive-side net to a model name and the negative-side net to the same name; every
    capacitor on the positive side must have a twin of the same kind and size on the negative side."""
    positive = {}
    negative = {}
    for instance, nets, kind, parameters in capacitors:
        sides = set()
        renamed = []
        for net in nets:
            if net in ("gnd", "0", "bank"):
                renamed.append(net)
            elif net in nodes:
                renamed.append(nodes[net][0])
                sides.add(nodes[net][1])
            else:
                raise ValueError(f"{instance}: net {net} is no ladder node")
        if len(sides) != 1:
            raise ValueError(f"{instance}: joins both sides of the ladder or none")
        target = positive if sides == {"p"} else negative
        key = (kind, tuple(renamed), parameters)
        target[key] = target.get(key, 0) + 1
    if positive != negative:
        raise ValueError("the two sides of the ladder hold different capacitors")
    return [key for key, count in positive.items() for _ in range(count)]


def capacitance_matrix(admittance, omega):
    """Grounded capacitance of each node and floating capacitance between nodes, from the admittance
    matrix Y[j, k] (current into node j for one volt on node k, every other node held)."""
    Y = np.asarray(admittance, dtype=complex)
    if Y.ndim != 2 or Y.shape[0] != Y.shape[1] or Y.shape[0] < 1:
        raise ValueError("admittance matrix must be square")
    if not np.all(np.isfinite(Y)):
        raise ValueError("admittance matrix holds NaN or infinite values")
    if not np.isfinite(omega) or omega <= 0:
        raise ValueError(f"angular frequency must be positive, not {omega!r}")
    C = Y.imag / omega
    if not np.allclose(C, C.T, rtol=1e-3, atol=1e-18):
        raise ValueError("capacitance matrix is not symmetric")
    grounded = C.sum(axis=1)
    floating = -C
    np.fill_diagonal(floating, 0.0)
    if np.any(grounded <= 0) or np.any(floating < -1e-18):
        raise ValueError("negative capacitance in the matrix")
    return grounded, floating


def cubic_fit(v, i):
    """Linear gain g1 and third-order coefficient a3 of i = g1 (v + a3 v^3 + a5 v^5), an odd fit about v = 0."""
    v = np.asarray(v, dtype=float)
    i = np.asarray(i, dtype=float)
    if v.ndim != 1 or v.shape != i.shape:
        raise ValueError("voltage and current must be one-dimensional arrays of equal length")
    if v.size < 7:
        raise ValueError("fewer than seven points to fit")
    if not (np.all(np.isfinite(v)) and np.all(np.isfinite(i))):
        raise ValueError("transfer holds NaN or infinite values")
    if not (v.min() < 0 < v.max()):
        raise ValueError("the sweep must straddle zero")
    if np.any(np.diff(v) <= 0):
        raise ValueError("voltages must increase")
    # the offset is fitted apart, so a cell's own offset does not leak into the odd terms
    basis = np.column_stack([np.ones_like(v), v, v ** 2, v ** 3, v ** 4, v ** 5])
    coefficients, _, rank, _ = np.linalg.lstsq(basis, i, rcond=None)
    if rank < basis.shape[1]:
        raise ValueError("too few distinct voltages to fit")
    g1, g3 = coefficients[1], coefficients[3]
    if g1 == 0:
        raise ValueError("the cell has no linear gain")
    return float(g1), float(g3 / g1)


def step_response(t, vin, vout, frequency):
    """Transfer function at each frequency from a response to one input step.

    The output increments are the sampled impulse response, so H(f) is their sum weighted by
    exp(-j 2 pi f t) over the input step's size. The record must start before the step and end after
    the response has settled."""
    t = np.asarray(t, dtype=float)
    vin = np.asarray(vin, dtype=float)
    vout = np.asarray(vout, dtype=float)
    frequency = np.asarray(frequency, dtype=float)
    if t.ndim != 1 or vin.shape != t.shape or vout.shape != t.shape:
        raise ValueError("time, input and output must be one-dimensional arrays of equal length")
    if t.size < 16:
        raise ValueError("record has fewer than 16 samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(vin)) and np.all(np.isfinite(vout))):
        raise ValueError("record holds NaN or infinite values")
    step = np.diff(t)
    if np.any(step <= 0):
        raise ValueError("time must increase")
    if not np.allclose(step, step[0], rtol=1e-6):
        raise ValueError("samples must be evenly spaced")

    jumps = np.flatnonzero(np.diff(vin) != 0)
    if jumps.size != 1:
        raise ValueError(f"input must step exactly once, not {jumps.size} times")
    first = jumps[0]
    size = vin[first + 1] - vin[first]
    if first < 1:
        raise ValueError("record starts at the step")

    increments = np.diff(vout[first:])
    settled = max(16, increments.size // 10)
    swing = np.max(np.abs(vout[first:] - vout[first]))
    if swing == 0:
        raise ValueError("output does not move")
    if np.max(np.abs(vout[-settled:] - vout[-1])) > 1e-4 * swing:
        raise ValueError("output has not settled by the end of the record")

    # the increment over sample n to n+1 belongs to the middle of that interval
    times = t[first:-1] + 0.5 * step[0] - 0.5 * (t[first] + t[first + 1])
    H = np.empty(frequency.size, dtype=complex)
    for start in range(0, frequency.size, 64):
        block = frequency[start:start + 64]
        H[start:start + 64] = np.exp(-2j * np.pi * np.outer(block, times)) @ increments / size
    return H


def step_cutoff(t, vin, vout, ref_hz=10e6, stop_hz=5e9, points_per_decade=200):
    """-3 dB cutoff against the gain at ref_hz from a step response: the first crossing on a logarithmic grid,
    then bisection between the two grid points around it."""
    if not 0 < ref_hz < stop_hz:
        raise ValueError(f"band {ref_hz!r} to {stop_hz!r} Hz is empty")
    count = int(np.ceil(np.log10(stop_hz / ref_hz) * points_per_decade)) + 1
    frequency = np.logspace(np.log10(ref_hz), np.log10(stop_hz), count)
    gain = np.abs(step_response(t, vin, vout, frequency))
    if not gain[0] > 0:
        raise ValueError("no gain at the reference frequency")
    target = gain[0] / 10 ** (3.0 / 20)
    below = np.flatnonzero(gain[1:] <= target)
    if below.size == 0:
        raise ValueError(f"gain never falls 3 dB below its value at {ref_hz:g} Hz")
    low, high = frequency[below[0]], frequency[below[0] + 1]
    for _ in range(40):
        middle = np.sqrt(low * high)
        if abs(step_response(t, vin, vout, [middle])[0]) > target:
            low = middle
        else:
            high = middle
    return float(np.sqrt(low * high))


def coherent_spectrum(t, v, f0, periods, points_per_period=200):
    """Peak amplitude of every bin over the last whole periods of f0, resampled uniformly by linear
    interpolation, mean removed, rectangular window. Bin k lies at k f0 / periods."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.shape != t.shape or t.size < 2:
        raise ValueError("time and value must be one-dimensional arrays of equal length")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("waveform holds NaN or infinite values")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time must increase")
    if not np.isfinite(f0) or f0 <= 0:
        raise ValueError(f"tone frequency must be positive, not {f0!r}")
    if int(periods) != periods or periods < 1:
        raise ValueError(f"periods must be a positive whole number, not {periods!r}")
    span = periods / f0
    count = int(periods) * int(points_per_period)
    grid = t[-1] - span + np.arange(count) * span / count
    if grid[0] < t[0] - 1e-9 * span:
        raise ValueError("waveform is shorter than the periods asked for")
    samples = np.interp(grid, t, v)
    amplitude = 2 * np.abs(np.fft.rfft(samples - samples.mean())) / count
    return np.fft.rfftfreq(count, span / count), amplitude


# doubly terminated 0.5 dB elliptic prototype, 1 ohm and a 1 rad/s passband edge, whose -3 dB point lies at
# 1.040 times that edge; l2 and l4 become the internal nodes i2 and i4, scaled by the return cell's k
PROTOTYPE = {"C1": 1.2605, "C2": 0.8119, "C3": 2.0196, "C4": 1.0687, "C5": 1.5368, "CF2": 0.5936, "CF4": 0.2081}
PROTOTYPE_EDGE = 1.040
INTERNAL_NODES = ("C2", "C4")


def ladder_shares(gm, cutoff_hz, k_return=2.0):
    """Capacitance a side that each ladder node needs for its prototype value at transconductance gm: a
    differential capacitance of value times gm over the passband edge, twice that a side, and the internal
    nodes k times more."""
    if not (np.isfinite(gm) and gm > 0):
        raise ValueError(f"gm must be positive, not {gm!r}")
    if not (np.isfinite(cutoff_hz) and cutoff_hz > 0):
        raise ValueError(f"cutoff must be positive, not {cutoff_hz!r}")
    if not (np.isfinite(k_return) and k_return > 0):
        raise ValueError(f"k must be positive, not {k_return!r}")
    unit = gm / (2 * np.pi * cutoff_hz / PROTOTYPE_EDGE)
    return {name: 2 * value * unit * (k_return if name in INTERNAL_NODES else 1.0)
            for name, value in PROTOTYPE.items()}


def share_deviation(totals, shares):
    """Each node's total over its share less one, in percent, and the name with the largest magnitude."""
    if set(totals) != set(shares):
        raise ValueError(f"nodes differ: {sorted(set(totals) ^ set(shares))}")
    deviation = {}
    for name, share in shares.items():
        total = totals[name]
        if not (np.isfinite(total) and total > 0 and np.isfinite(share) and share > 0):
            raise ValueError(f"{name}: total {total!r} or share {share!r} is not a positive number")
        deviation[name] = 100.0 * (total / share - 1.0)
    worst = max(deviation, key=lambda name: abs(deviation[name]))
    return deviation, worst
