import os
import re

import numpy

from cavel_bench import (RESET_CODE, SHUNT, THERMAL_STATES, deck, electrothermal_run, environment, figure, inventory,
                         netlist_of)
from cavel_meas import rawfile

# the filter's electrothermal state at the reset code from a cold start and from +-0.5 K antisymmetric seeds
# on every differential device: an antisymmetric loop gain near one would leave the two apart
SEED_K = 0.5
LIMIT_K = 0.05
LIMIT_V = 1e-3

env = environment()
template = "filter_ac.sp"
env = dict(env, netlist=netlist_of(template, env))
text = deck(template, {"code": RESET_CODE, "range_hi": 1}, env)
title, rest = text.split("\n", 1)
text = re.sub(r"^\.control$.*?^\.endc$", ".control\nset num_threads=1\nop\nwrite state.raw\n.endc",
              f"{title}\n{SHUNT}\n{rest}", count=1, flags=re.M | re.S)


# a device's side from its collector net: the last name ending in p or a is one half, n or b the other
def side(collector):
    last = collector.split(".")[-1].lower()
    return {"p": 1, "a": 1, "n": -1, "b": -1}.get(last[-1:], 0) if len(last) > 1 else 0


states, voltages = [], []
for label in ("cold", "seeded"):
    workdir = os.path.join(env["dir"], label)
    os.makedirs(workdir, exist_ok=True)
    key = (env["dir"], label)
    if label == "seeded":
        devices = inventory(text, workdir, label, key)
        with open(os.path.join(workdir, label + "_listing.txt")) as handle:
            listing = handle.read()
        collectors = dict(re.findall(r"^\s*\d+\s*:\s*(q\S*)\s+(\S+)", listing, re.M | re.I))
        THERMAL_STATES[key] = {device: SEED_K * side(collectors[device]) for device, _ in devices}
        seeded = sum(1 for value in THERMAL_STATES[key].values() if value)
        print(f"seeded devices: {seeded} of {len(devices)}, +-{SEED_K} K by collector side")
        if seeded < len(devices) / 2:
            raise SystemExit("thermal_seeds: fewer than half of the devices found a side")
    electrothermal_run(text, workdir, label, key, final_op=True)
    states.append(THERMAL_STATES[key])
    plot = rawfile.read_raw(os.path.join(workdir, "state.raw"))[0]
    voltages.append({name: value[0] for name, value in plot["vectors"].items() if name.startswith("v(") or "(" not in name})

dt = max(abs(states[0][device] - states[1][device]) for device in states[0])
common = sorted(set(voltages[0]) & set(voltages[1]))
if len(common) < 100:
    raise SystemExit(f"thermal_seeds: only {len(common)} node voltages to compare")
dv = max(abs(float(numpy.real(voltages[0][name])) - float(numpy.real(voltages[1][name]))) for name in common)
figure("seed_dtemp_diff_k", dt)
figure("seed_voltage_diff_mv", dv * 1e3)
print(f"antisymmetric start: {'same state' if dt < LIMIT_K and dv < LIMIT_V else 'a different state'} "
      f"({len(states[0])} devices, {len(common)} nodes)")
