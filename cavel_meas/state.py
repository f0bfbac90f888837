import numpy as np


def final_state(vectors, scale="time"):
    """Node voltages at the last point of a transient, as {net: volts}.

    vectors is the 'vectors' mapping of one read_raw plot. Currents (i(...),
    ...#branch) and device-internal nodes (names holding '#') are left out,
    because a .nodeset can't name them; 'v(net)' and 'net' both give 'net'.
    A plot with no node voltage, or with a non-finite final value, fails.
    """
    if scale not in vectors:
        raise ValueError(f"no {scale} vector: not a transient plot")
    state = {}
    for name, values in vectors.items():
        lowered = name.strip().lower()
        if lowered == scale or lowered.startswith("i(") or "#" in lowered:
            continue
        if lowered.startswith("v(") and lowered.endswith(")"):
            lowered = lowered[2:-1].strip()
        values = np.asarray(values)
        if values.ndim != 1 or values.size == 0:
            raise ValueError(f"vector {name} is empty")
        last = float(np.real(values[-1]))
        if not np.isfinite(last):
            raise ValueError(f"vector {name} ends at {last}")
        if lowered in state:
            raise ValueError(f"net {lowered} appears twice")
        state[lowered] = last
    if not state:
        raise ValueError("no node voltages in the plot")
    return state


def nodeset_lines(state, per_line=8):
    """.nodeset lines that start an operating point from state."""
    if not state:
        raise ValueError("empty state")
    items = [f"v({net})={value:.6g}" for net, value in sorted(state.items())]
    return [".nodeset " + " ".join(items[i:i + per_line]) for i in range(0, len(items), per_line)]
