import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from cavel_meas import icarus  # noqa: E402

folder = os.environ.get("SIGNOFF_DIR")
if not folder:
    raise SystemExit("not run by signoff: SIGNOFF_DIR unset")


def source(*parts):
    return os.path.join(ROOT, *parts)


# checks in benches/tune_ctrl_tb.sv: every one must run
BENCH_CHECKS = 29

# reset test: the RTL alone, inputs unknown until reset
# self-checking bench: bus loads, then the model's step response at each code and range
try:
    unknowns = icarus.reset_unknowns(icarus.simulate(
        [source("rtl", "tune_ctrl.sv"), source("benches", "tune_ctrl_reset_tb.sv")], folder, "tune_ctrl_reset"))
    failures = icarus.bench_failures(icarus.simulate(
        [source("benches", "step_response.sv"), source("rtl", "tune_ctrl.sv"), source("model", "cavel.sv"),
         source("benches", "tune_ctrl_tb.sv")], folder, "tune_ctrl_bench"), expected_checks=BENCH_CHECKS)
except (RuntimeError, ValueError) as error:
    raise SystemExit(f"logic bench failed: {error}")

print(f"reset_unknowns = {unknowns}")
print(f"failures = {failures}")
