from cavel_bench import RESET_CODE, cutoff, environment, figure

env = environment()

# range ends in both ranges
figure("low_min_mhz", cutoff(0, 0, env) / 1e6)
figure("low_max_mhz", cutoff(63, 0, env) / 1e6)
figure("high_min_mhz", cutoff(0, 1, env) / 1e6)
figure("high_max_mhz", cutoff(63, 1, env) / 1e6)

# cutoff error before tuning
figure("reset_error_pct", 100 * (cutoff(RESET_CODE, 1, env) / 1e9 - 1))
