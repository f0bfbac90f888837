import argparse
import os

import numpy

from cavel_bench import environment, extracted_settings, figure, filter_text, simulate
from cavel_meas import netlist, rawfile, stress

env = environment()
parser = argparse.ArgumentParser()
parser.add_argument("--code", type=int, default=42)
code = parser.parse_args().code

# every lv device and the output common mode are saved for the scan
devices = netlist.devices(filter_text(env), {"sg13_lv_nmos", "sg13_lv_pmos"})
ladder = [f"xdut.{node}{side}" for node in ("v1", "i2", "v3", "i4", "v5") for side in "pn"]
saves = netlist.save_lines(devices) + ["save outp outn xdut.xcore.vcm " + " ".join(ladder)]

# the operating-point start values would leak into the uic start, so this run uses cells without them
cells = extracted_settings(env)
env = dict(env, netlist=os.path.join(env["dir"], "cells_powerup.spice"))
with open(cells) as source, open(env["netlist"], "w") as copy:
    copy.write("".join(line for line in source if not line.lower().startswith(".nodeset")))
workdir, _ = simulate("powerup", "powerup.sp", {"code": code}, env, before=saves)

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

# ladder common mode against its reference at the end of the run: a second dc state shows here
reference = rawfile.vector(plot, "xdut.xcore.vcm")[-1]
offsets = []
for node in ("v1", "i2", "v3", "i4", "v5"):
    level = (rawfile.vector(plot, f"xdut.{node}p")[-1] + rawfile.vector(plot, f"xdut.{node}n")[-1]) / 2
    offsets.append(level - reference)
    print(f"ladder {node} common mode {1e3 * offsets[-1]:+.1f} mV from the reference")
figure("code", code)
figure("ladder_offset_max_mv", 1e3 * max(abs(value) for value in offsets))
