import os

from cavel_bench import environment, figure, simulate
from cavel_meas import loop, rawfile

env = environment()


def loop_gain(name, template, params, filename, columns, pick):
    workdir, _ = simulate(name, template, params, env)
    frequency, values = rawfile.read_wrdata(os.path.join(workdir, filename), columns, is_complex=True)
    return frequency, pick(values)


# every cmfb on one node opened at once, each ladder and internal node; codes 0 and 63 in both ranges
NODES = ("V1", "I2", "V3", "I4", "V5")
cmfb = []
for code in (0, 63):
    for range_hi in (1, 0):
        for index, label in enumerate(NODES):
            node = index + 1
            frequency, gain = loop_gain(
                f"cm_{node}_{code}_{range_hi}", "cm_loop.sp", {"code": code, "range_hi": range_hi, "node": node},
                "cm_loop.txt", 20,
                lambda v, i=index: loop.middlebrook(-v[:, 4 * i] / v[:, 4 * i + 1], -v[:, 4 * i + 2] / v[:, 4 * i + 3]))
            margin = loop.phase_margin(frequency, gain)
            print(f"common-mode loop {label}, code {code}, range_hi {range_hi}: {margin:.1f} deg "
                  f"at {loop.unity_frequency(frequency, gain) / 1e6:.0f} MHz")
            cmfb.append(margin)
figure("cmfb_pm_deg", min(cmfb))

# reference loop of the tuning block
frequency, gain = loop_gain("bias", "tuning_ref.sp", {}, "tuning_ref_loop.txt", 4,
                            lambda v: loop.middlebrook(-v[:, 0] / v[:, 1], -v[:, 2] / v[:, 3]))
figure("bias_pm_deg", loop.phase_margin(frequency, gain))

# local voorman loops: a loop that reaches unity gain gives a phase margin, one that stays below it
# can't oscillate and is held to its largest gain instead. The sweep starts at 100 khz, below the hbt thermal
# band (about 5 ns at nx=4), with self-heating on in the quad
LOCAL = (("vi_ladder", "vi_loop.sp", {"incm": 0.8}, "vi_loop.txt"),
         ("gin", "gin_loop.sp", {"incm": 0.3}, "gin_loop.txt"),
         ("gin_low_cm", "gin_loop.sp", {"incm": 0.4}, "gin_loop.txt"))
margins, below = [], []
for name, template, params, filename in LOCAL:
    frequency, gain = loop_gain(name, template, params, filename, 2, lambda v: loop.middlebrook(v[:, 0], v[:, 1]))
    magnitude = abs(gain)
    figure(f"{name}_loop_gain_low", magnitude[0])
    figure(f"{name}_loop_gain_peak", magnitude.max())
    figure(f"{name}_loop_peak_mhz", frequency[magnitude.argmax()] / 1e6)
    if loop.reaches_unity(frequency, gain):
        margins.append(loop.phase_margin(frequency, gain))
        print(f"local loop {name}: {margins[-1]:.1f} deg")
    else:
        below.append(loop.largest_gain(frequency, gain))
        print(f"local loop {name}: stays below unity, largest gain {below[-1]:.3f}")
if below:
    figure("voorman_loop_gain_max", max(below))
if margins:
    figure("voorman_pm_deg", min(margins))
else:
    print("voorman_pm_deg not printed: no local loop reaches unity gain")
