import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from cavel_meas import flowreport  # noqa: E402

folder = os.environ.get("SIGNOFF_DIR")
if not folder:
    raise SystemExit("not run by signoff: SIGNOFF_DIR unset")
work = os.path.join(folder, "orfs")

if subprocess.run([os.path.join(ROOT, "flow", "run.sh"), work], stdin=subprocess.DEVNULL).returncode != 0:
    raise SystemExit(f"the flow failed, see {work}")

logs = os.path.join(work, "logs", "ihp-sg13g2", "tune_ctrl", "base")
try:
    with open(os.path.join(logs, "5_2_route.json")) as handle:
        violations = flowreport.route_violations(handle.read())
    slacks = {}
    for corner in ("slow", "fast"):
        with open(os.path.join(work, f"slack_{corner}.log")) as handle:
            slacks[corner] = flowreport.worst_slacks(handle.read(), corner)
except (OSError, ValueError) as error:
    raise SystemExit(f"flow reports unreadable: {error}")

print(f"route_violations = {violations}")
for corner in ("slow", "fast"):
    setup, hold = slacks[corner]
    print(f"setup_slack_{corner}_ns = {setup}")
    print(f"hold_slack_{corner}_ns = {hold}")
