import os

from cavel_bench import environment, figure, filter_text, simulate, tuned_code
from cavel_meas import acmeas, headroom, netlist, rawfile, spectrum, stress

env = environment()
code, fc, (frequency, gain) = tuned_code(env)

# input amplitude for 200 mVpp differential at the output
amplitude = 0.1 / 10 ** (acmeas.gain_db_at(frequency, gain, 100e6) / 20)

# every hbt terminal is saved for the vce scan
text = filter_text(env)
devices = netlist.devices(text, {"npn13g2"})
ladder = " ".join(f"xdut.{node}{side}" for node in ("v1", "i2", "v3", "i4", "v5") for side in "pn")
saves = netlist.save_lines(devices) + ["save outp outn xdut.xcore.vcm " + ladder]
# emitter sinks of the ladder cells' v-i stages and of gin's: vds and the model's saturation voltage
ladder_sinks = [f"{path}.{sink}" for path, _k, _n in netlist.devices(text, {"vi_stage"}) for sink in ("xm5p", "xm5n")]
gin_sinks = [f"{path}.{sink}" for path, _k, _n in netlist.devices(text, {"vi_input"}) for sink in ("xm5p", "xm5n")]
saves += headroom.save_lines(ladder_sinks + gin_sinks)
control = ["write linearity.raw"]
workdir, _ = simulate("linearity", "filter_tran.sp", {"code": code, "range_hi": 1, "amp1": amplitude}, env,
                      control=control, stop="70n", before=saves)
plot = rawfile.read_raw(os.path.join(workdir, "linearity.raw"))[0]
time = plot["vectors"]["time"]
out = rawfile.vector(plot, "outp") - rawfile.vector(plot, "outn")
vce, device, _ = stress.max_vce(devices, plot["vectors"])
figure("code", code)
figure("amplitude_mv", amplitude * 1e3)
figure("out_pp_mv", 2e3 * spectrum.tone_amplitudes(time, out, 100e6, 4, harmonics=(1,))[0])
figure("hd3_dbc", spectrum.hd3_dbc(time, out, 100e6, 4))
figure("vce_max_v", vce)
figure("sink_margin_v", headroom.smallest_margin(plot["vectors"], ladder_sinks)[0])
figure("gin_sink_margin_v", headroom.smallest_margin(plot["vectors"], gin_sinks)[0])
