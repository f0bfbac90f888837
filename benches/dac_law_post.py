import os
import sys

import numpy

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from cavel_meas import daclaw, rawfile  # noqa: E402

folder = os.environ.get("SIGNOFF_DIR")
if not folder:
    raise SystemExit("SIGNOFF_DIR unset")

codes, values = rawfile.read_wrdata(os.path.join(folder, "dac_law.txt"), 1)
if not numpy.array_equal(codes, numpy.arange(64)):
    raise SystemExit("dac_law: dac_law.txt does not hold codes 0 to 63 in order")
currents = values[:, 0]
dnl, rising, span = daclaw.step_law(currents)

# the filter's tails take 90 units of the dac output
print(f"dnl_max_lsb = {dnl:.6g}")
print(f"monotonic = {int(rising)}")
print(f"span = {span:.6g}")
print(f"io_code0_ua = {currents[0] / 90 * 1e6:.6g}")
print(f"io_code63_ua = {currents[-1] / 90 * 1e6:.6g}")
