"""Datasheet curves, outside the rows: `make curves` runs each mode through signoff sim at every corner.

    python3 benches/curves.py response   AC response at the code tuned to 1 GHz (and at the reset code), dense at the band edge
    python3 benches/curves.py tuning     cutoff against code in both ranges
    python3 benches/curves.py hd3        HD3 against output amplitude at the code tuned to 1 GHz, 100 MHz tone
    python3 benches/curves.py noise      output noise density at the code tuned to 1 GHz

Each mode writes MODE.csv into its run folder ($SIGNOFF_DIR) for doc/datasheet.py, whose first line names
this script, the corner and the netlist (schematic or extracted) that made it."""
import math
import os
import sys

from cavel_bench import RESET_CODE, dense_band, environment, figure, response, simulate, transient, tuned_code
from cavel_meas import acmeas, rawfile, spectrum

TUNING_CODES = (0, 14, 28, 42, 56, 63)
HD3_OUTPUTS_PP = (0.10, 0.20, 0.30, 0.40, 0.45, 0.50, 0.55)


def write(env, mode, header, rows):
    rows = list(rows)
    path = os.path.join(env["dir"], mode + ".csv")
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    with open(path, "w") as handle:
        handle.write(f"# made by benches/curves.py {mode}, corner {corner}, {env['temp']:g} C, "
                     f"{env['vdd']:g} V, netlist {os.path.basename(env['netlist'])}\n")
        handle.write(",".join(header) + "\n")
        for row in rows:
            handle.write(",".join(f"{value:.6g}" for value in row) + "\n")
    figure(mode + "_points", len(rows))


def gain_db(values):
    return [20 * math.log10(abs(value)) for value in values]


def mode_response(env):
    code, fc_coarse, _ = tuned_code(env)
    reset_fc_coarse = acmeas.cutoff_hz(*response(RESET_CODE, 1, env))
    # one dense segment over both cutoffs, so both curves share a grid
    band = dense_band(fc_coarse, reset_fc_coarse)
    frequency, gain = response(code, 1, env, dense=band)
    reset_frequency, reset_gain = response(RESET_CODE, 1, env, dense=band)
    if len(reset_frequency) != len(frequency) or any(a != b for a, b in zip(frequency, reset_frequency)):
        raise SystemExit("the tuned and reset responses have different frequency grids")
    fc = acmeas.cutoff_hz(frequency, gain)
    reset_fc = acmeas.cutoff_hz(reset_frequency, reset_gain)
    figure("code", code)
    figure("cutoff_mhz", fc / 1e6)
    figure("ripple_db", acmeas.passband_ripple_db(frequency, gain, fc))
    figure("reset_cutoff_mhz", reset_fc / 1e6)
    figure("reset_ripple_db", acmeas.passband_ripple_db(reset_frequency, reset_gain, reset_fc))
    write(env, "response", ["frequency_hz", f"gain_db_code_{code}", f"gain_db_code_{RESET_CODE}"],
          zip(frequency, gain_db(gain), gain_db(reset_gain)))


def mode_tuning(env):
    rows = []
    for code in TUNING_CODES:
        low = acmeas.cutoff_hz(*response(code, 0, env))
        high = acmeas.cutoff_hz(*response(code, 1, env))
        rows.append((code, low / 1e6, high / 1e6))
    write(env, "tuning", ["code", "low_mhz", "high_mhz"], rows)


def mode_hd3(env):
    code, _, (frequency, gain) = tuned_code(env)
    gain_100 = 10 ** (acmeas.gain_db_at(frequency, gain, 100e6) / 20)
    rows = []
    for index, output_pp in enumerate(HD3_OUTPUTS_PP):
        _, time, out = transient(f"hd3_{index}", {"code": code, "range_hi": 1, "amp1": output_pp / 2 / gain_100},
                                 env, stop="50n")
        amplitude = spectrum.tone_amplitudes(time, out, 100e6, 4, harmonics=(1,))[0]
        rows.append((2 * amplitude * 1e3, spectrum.hd3_dbc(time, out, 100e6, 4)))
    figure("code", code)
    write(env, "hd3", ["output_mvpp", "hd3_dbc"], rows)


def mode_noise(env):
    code, fc, _ = tuned_code(env)
    control = ["noise v(outp,outn) vip dec 20 1e6 4e9", "setplot noise1", "wrdata curve_noise.txt onoise_spectrum"]
    workdir, _ = simulate("noise", "filter_ac.sp", {"code": code, "range_hi": 1}, env, control=control)
    frequency, density = rawfile.read_wrdata(os.path.join(workdir, "curve_noise.txt"), 1)
    figure("code", code)
    figure("cutoff_mhz", fc / 1e6)
    write(env, "noise", ["frequency_hz", "density_nv_rthz"], zip(frequency, density[:, 0] * 1e9))


MODES = {"response": mode_response, "tuning": mode_tuning, "hd3": mode_hd3, "noise": mode_noise}

if __name__ == "__main__":
    if len(sys.argv) != 2 or sys.argv[1] not in MODES:
        raise SystemExit("usage: curves.py " + "|".join(MODES))
    MODES[sys.argv[1]](environment())
