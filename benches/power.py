import os

import numpy

from cavel_bench import environment, figure, simulate
from cavel_meas import rawfile

env = environment()

# idle supply current from a transient at code 63 in the high range
control = ["let icc = -i(vcc)", "let iddd = -i(vddd)", "wrdata filter_supply.txt icc iddd"]
workdir, _ = simulate("power", "filter_tran.sp", {"code": 63, "range_hi": 1, "amp1": 0.0}, env, control, "20n")
time, values = rawfile.read_wrdata(os.path.join(workdir, "filter_supply.txt"), 2)
late = time >= 10e-9
if late.sum() < 10:
    raise SystemExit("power: too few samples after 10 ns")
icc = numpy.trapezoid(values[late, 0], time[late]) / (time[late][-1] - time[late][0])
iddd = numpy.trapezoid(values[late, 1], time[late]) / (time[late][-1] - time[late][0])
figure("vcc_ma", icc * 1e3)
figure("total_mw", 1e3 * (icc * env["vdd"] + iddd * env["vddd"]))
