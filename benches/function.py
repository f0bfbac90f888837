import sys

from cavel_bench import RESET_CODE, environment, figure, transient, tuned_code
from cavel_meas import spectrum

env = environment()

# the reset code at tt, or the code searched for 1 GHz at this corner
if "--tuned" in sys.argv:
    code, fc, _ = tuned_code(env)
else:
    code, fc = RESET_CODE, 1e9

# twice the cutoff, rounded to the 100 MHz grid so both tones and the 3.2 GHz clock stay coherent
high = 100e6 * round(2 * fc / 100e6)
_, time, out = transient("function", {"code": code, "range_hi": 1, "amp1": 0.1, "amp2": 0.1, "f2": high}, env)
figure("code", code)
figure("high_tone_mhz", high / 1e6)
figure("rejection_db", spectrum.tone_ratio_db(time, out, 100e6, high, 100e6, 4))
