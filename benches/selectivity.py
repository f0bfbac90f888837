from cavel_bench import environment, figure, passband, tuned_code

env = environment()
code, fc_coarse, _ = tuned_code(env)
fc, ripple, rejection, _ = passband(code, 1, env, fc_coarse)
figure("code", code)
figure("cutoff_mhz", fc / 1e6)
figure("ripple_db", ripple)
figure("rejection_db", rejection)
