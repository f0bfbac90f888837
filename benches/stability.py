import os

import numpy

from cavel_bench import environment, figure, simulate
from cavel_meas import loop, rawfile

env = environment()


def loop_gain(name, template, params, filename, columns, pick):
    workdir, _ = simulate(name, template, params, env)
    frequency, values = rawfile.read_wrdata(os.path.join(workdir, filename), columns, is_complex=True)
    return frequency, pick(values)


# every cmfb on V1, V3 and V5 opened at once; codes 0 and 63 in both ranges
cmfb = []
for code in (0, 63):
    for range_hi in (1, 0):
        for index, node in enumerate((1, 3, 5)):
            frequency, gain = loop_gain(
                f"cm_{node}_{code}_{range_hi}", "cm_loop.sp", {"code": code, "range_hi": range_hi, "node": node},
                "cm_loop.txt", 12,
                lambda v, i=index: loop.middlebrook(-v[:, 4 * i] / v[:, 4 * i + 1], -v[:, 4 * i + 2] / v[:, 4 * i + 3]))
            cmfb.append(loop.phase_margin(frequency, gain))
figure("cmfb_pm_deg", min(cmfb))

# reference loop of the tuning block
frequency, gain = loop_gain("bias", "tuning_ref.sp", {}, "tuning_ref_loop.txt", 4,
                            lambda v: loop.middlebrook(-v[:, 0] / v[:, 1], -v[:, 2] / v[:, 3]))
figure("bias_pm_deg", loop.phase_margin(frequency, gain))

# cross loop of the input quad, ladder level and input-cell level; it stays below unity gain,
# so its largest gain is printed and no margin exists to print
largest = 0.0
for name, incm in (("vi_ladder", 0.8), ("vi_input", 1.15)):
    frequency, gain = loop_gain(name, "vi_loop.sp", {"incm": incm}, "vi_loop.txt", 2,
                                lambda v: loop.middlebrook(v[:, 0], v[:, 1]))
    largest = max(largest, float(numpy.abs(gain).max()))
figure("voorman_loop_gain_max", largest)
