from cavel_bench import RESET_CODE, environment, figure, passband, response
from cavel_meas import acmeas

env = environment()
frequency, gain = response(RESET_CODE, 1, env)
fc, ripple, rejection, _ = passband(RESET_CODE, 1, env, acmeas.cutoff_hz(frequency, gain))
figure("code", RESET_CODE)
figure("gain_db", acmeas.gain_db_at(frequency, gain, 10e6))
figure("cutoff_mhz", fc / 1e6)
figure("ripple_db", ripple)
figure("rejection_db", rejection)
