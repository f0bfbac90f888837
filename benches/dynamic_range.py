import math
import os

from cavel_bench import environment, figure, filter_text, simulate, transient, tuned_code
from cavel_meas import acmeas, netlist, noise, rawfile, search, spectrum, stress

env = environment()
code, fc, (frequency, gain) = tuned_code(env)
gain_100 = 10 ** (acmeas.gain_db_at(frequency, gain, 100e6) / 20)

# output noise, 1 MHz to the cutoff
control = ["noise v(outp,outn) vip dec 20 1e6 2e9", "setplot noise1", "wrdata filter_noise.txt onoise_spectrum"]
workdir, _ = simulate("noise", "filter_ac.sp", {"code": code, "range_hi": 1}, env, control=control)
noise_frequency, density = rawfile.read_wrdata(os.path.join(workdir, "filter_noise.txt"), 1)
noise_rms = noise.integrate_noise(noise_frequency, density[:, 0], 1e6, fc)

# every hbt terminal is saved, so the vce scan covers the amplitude the search settles on
devices = netlist.devices(filter_text(env), {"npn13g2"})
ladder = " ".join(f"xdut.{node}{side}" for node in ("v1", "i2", "v3", "i4", "v5") for side in "pn")
saves = netlist.save_lines(devices) + ["save outp outn xdut.xcore.vcm " + ladder]

# largest output that still meets -40 dBc, by bisection on simulated amplitudes only
outputs, vce = {}, {}


def hd3_of(output_pp):
    # 10 ns of settling ahead of the four measured periods
    name = f"hd3_{len(outputs)}"
    workdir, time, out = transient(name, {"code": code, "range_hi": 1, "amp1": output_pp / 2 / gain_100}, env,
                                   stop="50n", control=["write hd3.raw"], before=saves)
    plot = rawfile.read_raw(os.path.join(workdir, "hd3.raw"))[0]
    vce[output_pp] = stress.max_vce(devices, plot["vectors"])[0]
    outputs[output_pp] = spectrum.tone_amplitudes(time, out, 100e6, 4, harmonics=(1,))[0]
    return spectrum.hd3_dbc(time, out, 100e6, 4)


# HD3 rises about 0.3 dB per 1 % of amplitude near the limit at fast (clipping onset), so a bracket closed
# to 1 % (0.09 dB of dynamic range) also settles the search, on the amplitude that meets the limit
# 180 mVpp meets the limit by 5 dB or more at every corner (the sign-off's runs at 188 to 222 mVpp)
output_pp, hd3, runs, status = search.largest_amplitude(hd3_of, -40.0, 0.5, a_lo=0.18, a_hi=0.45, max_runs=9,
                                                        amp_tol=0.01)
signal_rms = outputs[output_pp] / math.sqrt(2)
figure("code", code)
figure("noise_uv", noise_rms * 1e6)
figure("largest_pp_mv", output_pp * 1e3)
figure("largest_hd3_dbc", hd3)
figure("vce_max_v", vce[output_pp])
print(f"search: {status} after {len(runs)} runs")
for amplitude, value in runs:
    print(f"run at {amplitude * 1e3:.1f} mVpp: {value:.2f} dBc")
# the figure stands only where the search settled; otherwise the row reads no value
if search.amplitude_settled(status):
    figure("dr_db", 20 * math.log10(signal_rms / noise_rms))
else:
    print("dr_db not printed: the amplitude search did not settle")
