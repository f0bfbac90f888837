from cavel_bench import DM_NODES, environment, figure, passband, tuned_code

env = environment()
code, fc_coarse, _ = tuned_code(env)
fc, ripple, rejection, offsets = passband(code, 1, env, fc_coarse)
figure("code", code)
figure("cutoff_mhz", fc / 1e6)
figure("ripple_db", ripple)
figure("rejection_db", rejection)

# differential dc with no input, at the chosen code
for node, value in zip(DM_NODES, offsets):
    figure(f"offset_{node}_mv", 1e3 * value)
figure("offset_max_mv", 1e3 * max(abs(value) for value in offsets))
