from cavel_bench import environment, figure, tuned_code
from cavel_meas import acmeas

env = environment()
code, fc, (frequency, gain) = tuned_code(env)
figure("code", code)
figure("cutoff_mhz", fc / 1e6)
figure("ripple_db", acmeas.ripple_db(frequency, gain, 10e6, 0.95 * fc))
figure("rejection_db", acmeas.rejection_db(frequency, gain, fc))
