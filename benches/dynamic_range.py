import math
import os

from cavel_bench import environment, figure, simulate, transient, tuned_code
from cavel_meas import acmeas, noise, rawfile, search, spectrum

env = environment()
code, fc, (frequency, gain) = tuned_code(env)
gain_100 = 10 ** (acmeas.gain_db_at(frequency, gain, 100e6) / 20)

# output noise, 1 MHz to the cutoff
control = ["noise v(outp,outn) vip dec 20 1e6 2e9", "setplot noise1", "wrdata filter_noise.txt onoise_spectrum"]
workdir, _ = simulate("noise", "filter_ac.sp", {"code": code, "range_hi": 1}, env, control=control)
noise_frequency, density = rawfile.read_wrdata(os.path.join(workdir, "filter_noise.txt"), 1)
noise_rms = noise.integrate_noise(noise_frequency, density[:, 0], 1e6, fc)

# largest output that still meets -40 dBc, by bisection on simulated amplitudes only
outputs = {}


def hd3_of(output_pp):
    # 10 ns of settling ahead of the four measured periods
    _, time, out = transient(f"hd3_{len(outputs)}", {"code": code, "range_hi": 1, "amp1": output_pp / 2 / gain_100}, env,
                             stop="50n")
    outputs[output_pp] = spectrum.tone_amplitudes(time, out, 100e6, 4, harmonics=(1,))[0]
    return spectrum.hd3_dbc(time, out, 100e6, 4)


output_pp, hd3, runs, status = search.largest_amplitude(hd3_of, -40.0, 0.5, a_lo=0.1, a_hi=0.6, max_runs=4)
signal_rms = outputs[output_pp] / math.sqrt(2)
figure("code", code)
figure("noise_uv", noise_rms * 1e6)
figure("largest_pp_mv", output_pp * 1e3)
figure("largest_hd3_dbc", hd3)
figure("dr_db", 20 * math.log10(signal_rms / noise_rms))
print(f"search: {status} after {len(runs)} runs")
