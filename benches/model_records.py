import argparse
import datetime
import math
import os
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from cavel_meas import modelmeas, rawfile, spectrum  # noqa: E402

# 1 GHz setting at tt: reset code, high range; the model runs with its defaults, the model bench's tt figures
CODE = 42
RANGE_HI = 1
PARAMETERS = "the model's defaults, which are the model bench's block figures at tt (3.3 V, 27 C)"

SETTLE_PS = 60000.0
AMPLITUDES_MVPP = (50, 100, 150, 200, 250, 300, 350, 400)
FREQUENCIES_MHZ = (20, 50, 100, 150, 200, 250, 300)
TONE_MHZ = 100.0
OUTPUT_MVPP = 200.0
SPECTRUM_PERIODS = 64

RECORD = os.path.join(ROOT, "doc", "model_records.rst")


def icarus(workdir, testbench, parameters):
    os.makedirs(workdir, exist_ok=True)
    # an empty parameter file leaves every model parameter at its default
    open(os.path.join(workdir, "model_params.svh"), "w").close()
    top = os.path.splitext(os.path.basename(testbench))[0]
    command = ["iverilog", "-g2012", "-o", "run.vvp", "-I", workdir]
    command += [f"-P{top}.{name}={value}" for name, value in parameters.items()]
    command += [os.path.join(ROOT, "model", "cavel.sv"), testbench]
    for step in (command, ["vvp", "-n", "run.vvp"]):
        result = subprocess.run(step, cwd=workdir, capture_output=True, text=True)
        with open(os.path.join(workdir, "icarus.log"), "a") as log:
            log.write(" ".join(step) + "\n" + result.stdout + result.stderr)
        if result.returncode != 0 or "error" in (result.stdout + result.stderr).lower():
            raise RuntimeError(f"{step[0]} failed, see {workdir}/icarus.log")


def model_gain(workdir, frequencies_hz):
    """Small-signal gain of the model at each frequency, from its step response."""
    icarus(workdir, os.path.join(ROOT, "benches", "model_step_tb.sv"),
           {"CODE": CODE, "RANGE_HI": RANGE_HI, "STEP_V": 1e-3, "STOP_PS": 150000.0, "SAMPLE_PS": 10.0})
    time, columns = rawfile.read_wrdata(os.path.join(workdir, "model_step.txt"), 2)
    return np.abs(modelmeas.step_response(time, columns[:, 0], columns[:, 1], frequencies_hz))


def tone(workdir, frequency_hz, output_vpp, gain, periods):
    """Output waveform of one tone whose input is set for output_vpp from the small-signal gain."""
    record_ps = periods / frequency_hz * 1e12
    icarus(workdir, os.path.join(ROOT, "benches", "model_tone_tb.sv"),
           {"CODE": CODE, "RANGE_HI": RANGE_HI, "FREQUENCY_HZ": frequency_hz,
            "AMPLITUDE_V": 0.5 * output_vpp / gain, "STOP_PS": SETTLE_PS + record_ps,
            "RECORD_PS": record_ps + 100.0, "SAMPLE_PS": 5.0})
    time, columns = rawfile.read_wrdata(os.path.join(workdir, "model_tone.txt"), 1)
    return time, columns[:, 0]


def write_record(name, text):
    """Replace this target's section of the record, between its two comment lines."""
    begin, end = f".. {name} begin", f".. {name} end"
    old = open(RECORD).read() if os.path.isfile(RECORD) else "Model records\n=============\n"
    if begin in old:
        head, rest = old.split(begin, 1)
        if end not in rest:
            raise ValueError(f"{RECORD}: {begin!r} without {end!r}")
        tail = rest.split(end, 1)[1]
    else:
        head, tail = old.rstrip("\n") + "\n\n", "\n"
    with open(RECORD, "w") as handle:
        handle.write(head + begin + "\n\n" + text.rstrip("\n") + "\n\n" + end + tail)


def header(target):
    return (f"Written by `make {target}` (benches/model_records.py) on {datetime.date.today().isoformat()}. "
            f"The figures come from the real-number model in Icarus, not from transistors, with {PARAMETERS}, "
            f"at code {CODE} in the high range (the 1 GHz setting at tt).")


def hd3(build):
    frequencies = sorted({TONE_MHZ * 1e6} | {value * 1e6 for value in FREQUENCIES_MHZ})
    gains = dict(zip(frequencies, model_gain(os.path.join(build, "gain"), frequencies)))
    rows = []
    for amplitude in AMPLITUDES_MVPP:
        t, v = tone(os.path.join(build, f"amplitude_{amplitude}"), TONE_MHZ * 1e6, amplitude * 1e-3,
                    gains[TONE_MHZ * 1e6], 4)
        first = spectrum.tone_amplitudes(t, v, TONE_MHZ * 1e6, 4)[0]
        rows.append(("amplitude", TONE_MHZ, amplitude, 2e3 * first, spectrum.hd3_dbc(t, v, TONE_MHZ * 1e6, 4)))
    for frequency in FREQUENCIES_MHZ:
        t, v = tone(os.path.join(build, f"frequency_{frequency}"), frequency * 1e6, OUTPUT_MVPP * 1e-3,
                    gains[frequency * 1e6], 4)
        first = spectrum.tone_amplitudes(t, v, frequency * 1e6, 4)[0]
        rows.append(("frequency", frequency, OUTPUT_MVPP, 2e3 * first, spectrum.hd3_dbc(t, v, frequency * 1e6, 4)))

    with open(os.path.join(build, "model_hd3.txt"), "w") as handle:
        handle.write("sweep tone_mhz set_mvpp output_mvpp hd3_dbc\n")
        for row in rows:
            handle.write("%s %g %g %.3f %.2f\n" % row)
    for sweep, tone_mhz, _, output, value in rows:
        print(f"hd3 {sweep}: {tone_mhz:g} MHz, {output:.1f} mVpp, {value:.2f} dBc")

    lines = ["HD3 of the model", "----------------", "", header("model_hd3"),
             "The input of each run is set from the model's own small-signal gain at the tone, and the output "
             "amplitude in the table is the fundamental that the run measured (differential, peak to peak). "
             "Each run settles for 60 ns and takes the FFT over the last four periods.", "",
             "=========== ========= ============ ==========", "Sweep       Tone, MHz Output, mVpp HD3, dBc",
             "=========== ========= ============ =========="]
    for sweep, tone_mhz, _, output, value in rows:
        lines.append(f"{sweep:<11} {tone_mhz:<9g} {output:<12.1f} {value:.1f}")
    lines.append("=========== ========= ============ ==========")
    write_record("model_hd3", "\n".join(lines))


def long_spectrum(build):
    frequency = TONE_MHZ * 1e6
    gain = model_gain(os.path.join(build, "gain"), [frequency])[0]
    t, v = tone(os.path.join(build, "tone"), frequency, OUTPUT_MVPP * 1e-3, gain, SPECTRUM_PERIODS)
    bins, amplitude = modelmeas.coherent_spectrum(t, v, frequency, SPECTRUM_PERIODS)
    fundamental = amplitude[SPECTRUM_PERIODS]
    if not fundamental > 0:
        raise ValueError("no fundamental in the spectrum")
    relative = 20 * np.log10(np.maximum(amplitude, 1e-300) / fundamental)
    with open(os.path.join(build, "model_spectrum.txt"), "w") as handle:
        handle.write("frequency_hz level_dbc\n")
        for f, level in zip(bins, relative):
            handle.write(f"{f:.6e} {level:.2f}\n")

    harmonics = {order: relative[order * SPECTRUM_PERIODS] for order in (2, 3, 4, 5)}
    spurs = [(relative[index], bins[index]) for index in range(1, bins.size)
             if index % SPECTRUM_PERIODS != 0 and bins[index] <= 5e9]
    worst_spur, worst_at = max(spurs)
    print(f"spectrum: fundamental {2e3 * fundamental:.1f} mVpp, "
          + ", ".join(f"HD{order} {value:.1f} dBc" for order, value in harmonics.items())
          + f", largest other bin {worst_spur:.1f} dBc at {worst_at / 1e6:.1f} MHz")

    lines = ["Output spectrum of the model", "----------------------------", "", header("model_spectrum"),
             f"One {TONE_MHZ:g} MHz tone set for {OUTPUT_MVPP:g} mVpp at the output settles for 60 ns, and "
             f"the FFT takes the last {SPECTRUM_PERIODS} periods ({SPECTRUM_PERIODS / frequency * 1e9:g} ns, {bins[1] / 1e6:g} MHz bins, "
             "rectangular window over whole periods). The spectrum is in build/model_spectrum/model_spectrum.txt.",
             "", "================================== ==========", "Figure                             Value",
             "================================== ==========",
             f"{'fundamental, mVpp':<34} {2e3 * fundamental:.1f}"]
    for order, value in harmonics.items():
        lines.append(f"{'HD' + str(order) + ', dBc':<34} {value:.1f}")
    lines.append(f"{'largest bin off the harmonics, dBc':<34} {worst_spur:.1f}")
    lines.append("================================== ==========")
    lines += ["", "A model without noise or mismatch has no even harmonics, so HD2 and HD4 show the numerical floor "
              "of the fixed-step integration and the FFT."]
    write_record("model_spectrum", "\n".join(lines))


def main():
    parser = argparse.ArgumentParser(description="records of the real-number model, outside CI")
    parser.add_argument("target", choices=("hd3", "spectrum"))
    target = parser.parse_args().target
    build = os.path.join(ROOT, "build", "model_" + target)
    os.makedirs(build, exist_ok=True)
    if target == "hd3":
        hd3(build)
    else:
        long_spectrum(build)


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, OSError) as error:
        print(f"model_records: {error}", file=sys.stderr)
        sys.exit(1)
