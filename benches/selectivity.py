import sys

from cavel_bench import DM_NODES, environment, figure, passband, tuned_code

# the high range at 1 ghz, or with --low the low range at 250 mhz
if sys.argv[1:] not in ([], ["--low"]):
    raise SystemExit("usage: selectivity.py [--low]")
range_hi, target_hz = (0, 250e6) if sys.argv[1:] == ["--low"] else (1, 1e9)

env = environment()
code, fc_coarse, _ = tuned_code(env, target_hz, range_hi)
fc, ripple, rejection, offsets = passband(code, range_hi, env, fc_coarse)
figure("code", code)
figure("cutoff_mhz", fc / 1e6)
figure("ripple_db", ripple)
figure("rejection_db", rejection)

# differential dc with no input, at the chosen code
for node, value in zip(DM_NODES, offsets):
    figure(f"offset_{node}_mv", 1e3 * value)
figure("offset_max_mv", 1e3 * max(abs(value) for value in offsets))
