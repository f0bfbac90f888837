from itertools import combinations

import numpy as np

from .rawfile import find_voltage


def _waves_for(devs, waves, terminal_count):
    if not devs:
        raise ValueError("no devices given")
    if not waves:
        raise ValueError("no waveforms given")
    cache = {}
    length = None
    table = []
    for name, kind, nets in devs:
        if len(nets) != terminal_count:
            raise ValueError(f"{name} ({kind}) has {len(nets)} terminals, expected {terminal_count}")
        row = []
        for net in nets:
            if net not in cache:
                cache[net] = _wave(waves, net)
            row.append(cache[net])
        table.append((name, row))
    for net, wave in cache.items():
        if wave.ndim == 0:
            continue
        if length is None:
            length = wave.size
        elif wave.size != length:
            raise ValueError(f"waveform of net {net!r} has {wave.size} samples, others have {length}")
    if length is None:
        raise ValueError("every terminal is on ground, nothing to scan")
    return table, length


def _wave(waves, net):
    # only node 0 goes without a waveform, because netlist.devices already
    # reports ngspice's gnd alias as '0' and any other name must be measured
    if net == "0":
        return np.array(0.0)
    wave = np.asarray(find_voltage(waves, net), dtype=float)
    if wave.ndim != 1 or wave.size == 0:
        raise ValueError(f"waveform of net {net!r} is empty or not one-dimensional")
    if not np.all(np.isfinite(wave)):
        raise ValueError(f"waveform of net {net!r} holds NaN or infinite values")
    return wave


def max_vce(devs, waves):
    """Largest V(c) - V(e) of npn13G2 devices (terminals c b e bn).

    waves maps a net name (either 'net' or 'v(net)') to its samples, all on
    one time axis. Returns (volts, device, time index); the first device and
    sample win a tie.
    """
    table, length = _waves_for(devs, waves, 4)
    best = None
    for name, (collector, _base, emitter, _bulk) in table:
        vce = np.broadcast_to(collector - emitter, (length,))
        index = int(np.argmax(vce))
        if best is None or vce[index] > best[0]:
            best = (float(vce[index]), name, index)
    return best


LV_TERMINALS = ("d", "g", "s", "b")


def max_lv_voltage(devs, waves):
    """Largest |V| between any two terminals of sg13_lv MOS devices (d g s b).

    Returns (volts, device, (terminal, terminal), time index); the first
    device, pair and sample win a tie.
    """
    table, length = _waves_for(devs, waves, 4)
    best = None
    for name, row in table:
        for first, second in combinations(range(4), 2):
            difference = np.abs(np.broadcast_to(row[first] - row[second], (length,)))
            index = int(np.argmax(difference))
            if best is None or difference[index] > best[0]:
                best = (float(difference[index]), name,
                        (LV_TERMINALS[first], LV_TERMINALS[second]), index)
    return best
