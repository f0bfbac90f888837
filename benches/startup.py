import os
import sys

import numpy

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from cavel_meas import netlist, rawfile, stress  # noqa: E402

from cavel_bench import electrothermal_run, environment  # noqa: E402

env = environment()
folder = os.path.join(env["dir"], "startup")
os.makedirs(folder, exist_ok=True)

# the operating-point starting values would leak into the uic power-up, so this copy has none
with open(env["netlist"]) as handle:
    cells = "".join(line for line in handle if not line.lower().startswith(".nodeset"))
with open(os.path.join(folder, "cells.spice"), "w") as handle:
    handle.write(cells)
with open(os.path.join(os.path.dirname(os.path.abspath(__file__)), "startup.sp")) as handle:
    lines = handle.read().splitlines()
deck = "\n".join([lines[0], f".include {env['header']}", ".include cells.spice"] + lines[1:]) + "\n"
# the power-up runs on the electrothermal state of the operating point before it
electrothermal_run(deck, folder, "run", (env["dir"], "startup.sp"))

# reference currents: settle time after the ramp and end value against the operating point
# one operating point: a header line and one row of scale and three currents
with open(os.path.join(folder, "startup_op.txt")) as handle:
    rows = [line.split() for line in handle if line.strip()]
if len(rows) != 2 or len(rows[1]) != 4:
    raise SystemExit("startup: startup_op.txt is not one header and one row of four values")
op_values = numpy.array([[float(value) for value in rows[1][1:]]])
time, currents = rawfile.read_wrdata(os.path.join(folder, "startup_currents.txt"), 3)
ramp_end = 100e-9
worst_time = 0.0
worst_ratio = 1.0
for column in range(3):
    wave = currents[:, column]
    final = op_values[0, column]
    if not numpy.isfinite(final) or final == 0:
        raise SystemExit("startup: no operating-point current")
    outside = numpy.abs(wave / final - 1) > 0.02
    settle = time[outside].max() if outside.any() else time[0]
    worst_time = max(worst_time, settle - ramp_end)
    ratio = wave[-1] / final
    if abs(ratio - 1) > abs(worst_ratio - 1):
        worst_ratio = ratio
print(f"time_ns = {max(worst_time, 0.0) * 1e9:.6g}")
print(f"current_ratio = {worst_ratio:.6g}")

# largest voltage across any lv device over the run
text = ""
for name in ("cells.spice", "run.sp"):  # the power-up deck and its cells
    with open(os.path.join(folder, name)) as handle:
        text += handle.read() + "\n"
devices = netlist.devices(text, {"sg13_lv_nmos", "sg13_lv_pmos"}, title_line=False)
plots = rawfile.read_raw(os.path.join(folder, "startup.raw"))
vectors = {}
for plot in plots:
    vectors.update(plot["vectors"])
waves = {}
for _, _, nets in devices:
    for net in nets:
        if net != "0":
            waves[net] = rawfile.find_voltage(vectors, net)
value, device, pair, _ = stress.max_lv_voltage(devices, waves)
print(f"lv_max_v = {value:.6g}")
