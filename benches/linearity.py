import os

from cavel_bench import ROOT, environment, figure, response, simulate
from cavel_meas import acmeas, netlist, rawfile, search, spectrum, stress

env = environment()

responses = {}


def cutoff_of(code):
    responses[code] = response(code, 1, env)
    return acmeas.cutoff_hz(*responses[code])


code, fc, _ = search.nearest_code(cutoff_of, 1e9)
frequency, gain = responses[code]

# input amplitude for 200 mVpp differential at the output
amplitude = 0.1 / 10 ** (acmeas.gain_db_at(frequency, gain, 100e6) / 20)

# every hbt terminal is saved for the vce scan
text = open(env["netlist"]).read()
for name in ("voorman", "voorman_sense", "voorman_return", "gyrator", "cavel_core", "cavel"):
    text += open(os.path.join(ROOT, "spice", name + ".sp")).read()
text += open(os.path.join(ROOT, "benches", "filter_stimulus.inc")).read()
devices = netlist.devices(text, {"npn13g2"})
saves = netlist.save_lines(devices) + ["save outp outn"]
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
