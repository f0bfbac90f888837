import os
import subprocess
import sys

from cavel_bench import RESET_CODE, ROOT, environment, figure, simulate, transient, tuned_code
from cavel_meas import pins, rawfile, run, spectrum

env = environment()

if "--tuned" in sys.argv:
    # the code searched for 1 GHz at this corner, on ideal pin drivers
    code, fc, _ = tuned_code(env)

    # twice the cutoff, rounded to the 100 MHz grid so both tones and the 3.2 GHz clock stay coherent
    high = 100e6 * round(2 * fc / 100e6)
    _, time, out = transient("function", {"code": code, "range_hi": 1, "amp1": 0.1, "amp2": 0.1, "f2": high}, env)
else:
    # the control logic on the pins: tune_ctrl compiled into the run folder, where ngspice looks for it
    workdir = os.path.join(env["dir"], "function")
    os.makedirs(workdir, exist_ok=True)
    compile_command = ["iverilog", "-g2012", "-o", os.path.join(workdir, "tune_ctrl.vvp"),
                       os.path.join(ROOT, "benches", "logic_timescale.sv"), os.path.join(ROOT, "rtl", "tune_ctrl.sv")]
    result = subprocess.run(compile_command, capture_output=True, text=True)
    if result.returncode != 0:
        raise SystemExit("function: iverilog failed:\n" + result.stdout + result.stderr)

    # the operating point holds the pins at the reset code, which the logic must then drive; the high tone is
    # twice the reset code's 1 GHz cutoff at tt. The deck's one analysis is its transient, so its electrothermal
    # state is the filter's own at that code
    high = 2e9
    setting = {"code": RESET_CODE, "range_hi": 1}
    workdir, log = simulate("function", "function_logic.sp",
                            {"start_code": RESET_CODE, "start_range": 1, "amp1": 0.1, "amp2": 0.1, "f2": high},
                            env, stop="70n", state_from=("filter_ac.sp", setting))
    code, range_hi = pins.code_from_pins(run.figure_lines(log), env["vddd"])
    if (code, range_hi) != (RESET_CODE, 1):
        raise SystemExit(f"function: the logic drove code {code}, range {range_hi}; the operating point was taken "
                         f"at code {RESET_CODE}, range 1")
    figure("range_hi", range_hi)
    time, values = rawfile.read_wrdata(os.path.join(workdir, "filter_tran.txt"), 1)
    out = values[:, 0]

figure("code", code)
figure("high_tone_mhz", high / 1e6)
figure("rejection_db", spectrum.tone_ratio_db(time, out, 100e6, high, 100e6, 4))
