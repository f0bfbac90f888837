"""Headroom of MOS current sinks over a transient.

ngspice saves an operating-point value of a PSP device with a probe such
as @n.xdut.xvi.xm5p.nsg13_hv_nmos[vds]; sg13_hv_nmos is a subcircuit in
the kit, so the device inside an instance xdut.xvi.xm5p is called
nsg13_hv_nmos. vds is the drain-source voltage and vdss the model's
drain saturation voltage at the present bias; the raw file names them
v(@n...[vds]) and v(@n...[vdss]).
"""

import numpy as np

from .rawfile import find_voltage

INNER = {"sg13_hv_nmos": "nsg13_hv_nmos"}


def probes(instance, kind="sg13_hv_nmos"):
    """The vds and vdss probe names of one MOS instance, e.g. 'xdut.xvi.xm5p'."""
    if not isinstance(instance, str) or not instance.strip() or " " in instance.strip():
        raise ValueError(f"bad instance name {instance!r}")
    if kind not in INNER:
        raise ValueError(f"no probe names known for {kind!r}")
    base = f"@n.{instance.strip().lower()}.{INNER[kind]}"
    return f"{base}[vds]", f"{base}[vdss]"


def save_lines(instances, per_line=4):
    """ngspice save lines for the vds and vdss of every instance."""
    if not instances:
        raise ValueError("no instances to save")
    names = [name for instance in instances for name in probes(instance)]
    return ["save " + " ".join(names[start:start + per_line]) for start in range(0, len(names), per_line)]


def smallest_margin(vectors, instances):
    """Smallest vds - vdss over every instance and every sample.

    vectors maps probe names (bare or inside v(...)) to samples on one time
    axis. Returns (volts, instance, sample index); the first instance and
    sample win a tie. A missing, empty, non-finite or mismatched vector
    raises ValueError.
    """
    if not instances:
        raise ValueError("no instances given")
    if not vectors:
        raise ValueError("no vectors given")
    best = None
    length = None
    for instance in instances:
        waves = []
        for name in probes(instance):
            wave = np.asarray(find_voltage(vectors, name), dtype=float)
            if wave.ndim != 1 or wave.size == 0:
                raise ValueError(f"{name} is empty or not one-dimensional")
            if not np.all(np.isfinite(wave)):
                raise ValueError(f"{name} holds NaN or infinite values")
            if length is None:
                length = wave.size
            elif wave.size != length:
                raise ValueError(f"{name} has {wave.size} samples, others have {length}")
            waves.append(wave)
        margin = waves[0] - waves[1]
        index = int(np.argmin(margin))
        if best is None or margin[index] < best[0]:
            best = (float(margin[index]), instance, index)
    return best
