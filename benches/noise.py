import os
import sys

from cavel_bench import environment, figure, simulate, tuned_code
from cavel_meas import noise, rawfile

env = environment()
code, fc, _ = tuned_code(env)

# .noise from 1 mhz to the cutoff with every device's integrated share
control = [f"noise v(outp,outn) vip dec 20 1e6 {fc:.6g} 1", "setplot noise1",
           "wrdata noise_density.txt onoise_spectrum",
           "setplot noise2", "print all"]
workdir, log = simulate("noise", "filter_ac.sp", {"code": code, "range_hi": 1}, env, control=control)
frequency, density = rawfile.read_wrdata(os.path.join(workdir, "noise_density.txt"), 1)
total = noise.integrate_noise(frequency, density[:, 0], frequency[0], frequency[-1])
devices = noise.device_totals(log)


def block(name):
    # instance path down to the voorman cell, e.g. xgyra.xsense
    parts = [part for part in name.split(".")[1:] if part.startswith("x") and part not in ("xdut", "xcore")]
    return ".".join(parts[:2]) if parts and parts[0].startswith("xgyr") else (parts[0] if parts else name)



by_block = {}
for name, value in devices.items():
    key = block(name)
    by_block[key] = (by_block.get(key, 0.0) ** 2 + value ** 2) ** 0.5
listed = noise.shares(devices, total)

figure("code", code)
figure("cutoff_mhz", fc / 1e6)
figure("noise_uv", total * 1e6)
figure("listed_pct", sum(share for _, share in listed))
for key, share in noise.shares(by_block, total):
    if share >= 0.1:
        print(f"block {key:<24} {share:6.2f} %")
for key, share in noise.shares(noise.generator_totals(log), total):
    if share >= 0.1:
        print(f"generator {key:<32} {share:6.2f} %")
for key, share in listed[:30]:
    print(f"device {key:<60} {share:6.2f} %")
sys.stdout.flush()
