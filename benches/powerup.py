import os

import numpy

from cavel_bench import environment, figure, filter_text, simulate
from cavel_meas import netlist, rawfile, stress

env = environment()

# every lv device and the output common mode are saved for the scan
devices = netlist.devices(filter_text(env), {"sg13_lv_nmos", "sg13_lv_pmos"})
saves = netlist.save_lines(devices) + ["save outp outn"]

# the operating-point start values would leak into the uic start, so this run uses cells without them
env = dict(env, netlist=os.path.join(env["dir"], "cells_powerup.spice"))
with open(os.environ["SIGNOFF_NETLIST"]) as source, open(env["netlist"], "w") as copy:
    copy.write("".join(line for line in source if not line.lower().startswith(".nodeset")))
workdir, _ = simulate("powerup", "powerup.sp", {}, env, before=saves)

plot = rawfile.read_raw(os.path.join(workdir, "powerup.raw"))[0]
time = plot["vectors"]["time"]
value, device, pair, index = stress.max_lv_voltage(devices, plot["vectors"])
common = (rawfile.vector(plot, "outp") + rawfile.vector(plot, "outn")) / 2
final = common[-1]
outside = numpy.abs(common - final) > 0.01
figure("lv_max_v", value)
figure("lv_max_time_ns", time[index] * 1e9)
figure("outcm_v", final)
figure("outcm_settle_ns", (time[outside].max() if outside.any() else time[0]) * 1e9 - 100)
print(f"largest lv voltage: {device} between {pair[0]} and {pair[1]}")
