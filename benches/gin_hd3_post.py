import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from cavel_meas import rawfile, spectrum  # noqa: E402

folder = os.environ.get("SIGNOFF_DIR")
if not folder:
    raise SystemExit("SIGNOFF_DIR unset")
# the mixer's common mode (vcc - 0.3 v) and its lowest level (vcc - 0.4 v); the row reads the worse
worst = None
for tag, name in (("", "gin_hd3.txt"), ("_low_cm", "gin_hd3_low_cm.txt")):
    time, values = rawfile.read_wrdata(os.path.join(folder, name), 1)
    hd3 = spectrum.hd3_dbc(time, values[:, 0], 100e6, 4)
    worst = hd3 if worst is None else max(worst, hd3)
    print(f"hd3{tag}_dbc = {hd3:.6g}")
    print(f"iout{tag}_pp_ua = {2e6 * spectrum.tone_amplitudes(time, values[:, 0], 100e6, 4, harmonics=(1,))[0]:.6g}")
print(f"hd3_worst_dbc = {worst:.6g}")
