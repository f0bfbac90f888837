import os

from cavel_bench import environment, figure, simulate
from cavel_meas import loop, rawfile

env = environment()

# one gyrator core between ladder-node loads; every cmfb on node a, b or the internal node opened at once,
# codes 0 and 63 in both ranges
margins = {}
for code in (0, 63):
    for range_hi in (1, 0):
        for index, node in enumerate(("a", "b", "i")):
            name = f"cm_{node}_{code}_{range_hi}"
            workdir, _ = simulate(name, "gyrator_loops.sp", {"code": code, "range_hi": range_hi, "node": index + 1}, env)
            frequency, v = rawfile.read_wrdata(os.path.join(workdir, "gyrator_loops.txt"), 12, is_complex=True)
            gain = loop.middlebrook(-v[:, 4 * index] / v[:, 4 * index + 1], -v[:, 4 * index + 2] / v[:, 4 * index + 3])
            margins[name] = loop.phase_margin(frequency, gain)
            figure(f"pm_{name}", margins[name])
figure("cm_pm_deg", min(margins.values()))
