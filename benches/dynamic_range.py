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

# every run saves the output for the FFT, and the ladder nodes and reference for the operating-point check;
# only a run whose amplitude may set the figure saves every hbt terminal too, for the vce scan
devices = netlist.devices(filter_text(env), {"npn13g2"})
ladder = " ".join(f"xdut.{node}{side}" for node in ("v1", "i2", "v3", "i4", "v5") for side in "pn")
bracket_saves = ["save outp outn xdut.xcore.vcm " + ladder]
final_saves = netlist.save_lines(devices) + bracket_saves

# largest output that still meets -40 dBc: two runs that bracket it, then one or two interpolated runs
outputs, vce, transients = {}, {}, []


def hd3_of(output_pp, final):
    # 10 ns of settling ahead of the four measured periods
    name = f"hd3_{len(transients)}"
    transients.append(output_pp)
    workdir, time, out = transient(name, {"code": code, "range_hi": 1, "amp1": output_pp / 2 / gain_100}, env,
                                   stop="50n", control=["write hd3.raw"] if final else [],
                                   before=final_saves if final else bracket_saves)
    if final:
        plot = rawfile.read_raw(os.path.join(workdir, "hd3.raw"))[0]
        vce[output_pp] = stress.max_vce(devices, plot["vectors"])[0]
    outputs[output_pp] = spectrum.tone_amplitudes(time, out, 100e6, 4, harmonics=(1,))[0]
    return spectrum.hd3_dbc(time, out, 100e6, 4)


# 450 mVpp first: with gin at twice the tail the limit lies between 450 and 550 mVpp at tt, slow, fast and
# slow at 85 c (450 mVpp read -46 to -54 dBc, 550 mVpp -11 to -34 dBc); 330 mVpp met it by 12 dB or more.
# HD3 turns steeply there, so the search has three interpolated runs
output_pp, hd3, runs, status = search.amplitude_at_limit(hd3_of, -40.0, 0.5, a_lo=0.33, a_hi=0.45, a_ext=0.55,
                                                         max_runs=5)
figure("code", code)
figure("noise_uv", noise_rms * 1e6)
figure("largest_pp_mv", output_pp * 1e3)
figure("largest_hd3_dbc", hd3)
print(f"search: {status} after {len(runs)} runs")
for amplitude, value in runs:
    print(f"run at {amplitude * 1e3:.1f} mVpp: {value:.2f} dBc")
# the figures stand only where an interpolated run read within 0.5 dB of the limit; otherwise the rows read no value
if search.amplitude_settled(status):
    figure("vce_max_v", vce[output_pp])
    figure("dr_db", 20 * math.log10(outputs[output_pp] / math.sqrt(2) / noise_rms))
elif status == "largest_meets":
    bound = 20 * math.log10(outputs[output_pp] / math.sqrt(2) / noise_rms)
    print(f"dr_db and vce_max_v not printed: {output_pp * 1e3:.0f} mVpp still meets the limit, "
          f"so the dynamic range is at least {bound:.2f} dB")
else:
    print("dr_db and vce_max_v not printed: the amplitude search did not settle")
