import os
import sys

import numpy

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from cavel_meas import loop, rawfile  # noqa: E402

folder = os.environ.get("SIGNOFF_DIR")
if not folder:
    raise SystemExit("SIGNOFF_DIR unset")
frequency, values = rawfile.read_wrdata(os.path.join(folder, "gin_loop.txt"), 2, is_complex=True)
gain = loop.middlebrook(values[:, 0], values[:, 1])
largest = float(numpy.abs(gain).max())
print(f"gin_loop_gain_max = {largest:.6g}")
# a loop that never reaches unity gain has no phase margin; one that does prints it
if largest > 1.0:
    print(f"gin_pm_deg = {loop.phase_margin(frequency, gain):.6g}")
