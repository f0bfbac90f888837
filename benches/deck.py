import argparse
import os
import subprocess
import sys

from cavel_bench import ROOT, deck, electrothermal_run, environment
from cavel_meas import run

# a plain bench deck on the static electrothermal operating point: its figures as it printed them, then its
# post script's, both run in the sign-off's run folder
parser = argparse.ArgumentParser()
parser.add_argument("deck")
parser.add_argument("--post")
args = parser.parse_args()

env = environment()
template = os.path.basename(args.deck)
name = os.path.splitext(template)[0]
log = electrothermal_run(deck(template, {}, env), env["dir"], name, (env["dir"], template))
run.figure_lines(log, allow_empty=True)
for line in log.splitlines():
    if run.FIGURE.match(line):
        print(line.strip())
sys.stdout.flush()
if args.post:
    result = subprocess.run([sys.executable, os.path.join(ROOT, args.post)], cwd=ROOT)
    if result.returncode != 0:
        raise SystemExit(f"{args.post} exited with {result.returncode}")
