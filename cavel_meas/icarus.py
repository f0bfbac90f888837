import os
import re
import subprocess

FINISH = re.compile(r"^\S+:\d+: \$finish called at \d+ \(\w+\)$")
CHECK = re.compile(r"^check (\w+): (.*)$")
RESET_CHECK = re.compile(r"^unknown_bits (\d+) code ([01xzXZ]{6}) range_hi ([01xzXZ])$")
BENCH_CHECK = re.compile(r"^(pass|fail) (.+)$")


def simulate(sources, workdir, name):
    """Compile sources with iverilog -g2012 and run them with vvp in workdir.

    Writes name.log (compiler and simulator output) and returns the
    simulator's output. Raises RuntimeError when either step exits non-zero.
    """
    if not sources:
        raise ValueError("no sources")
    if not re.fullmatch(r"[\w.-]+", name or ""):
        raise ValueError(f"run name {name!r} must be a plain file name")
    if not os.path.isdir(workdir):
        raise ValueError(f"{workdir}: no such folder")
    for source in sources:
        if not os.path.isfile(source):
            raise ValueError(f"{source}: no such file")

    image = os.path.join(workdir, name + ".vvp")
    log_path = os.path.join(workdir, name + ".log")
    compiled = subprocess.run(["iverilog", "-g2012", "-o", image] + list(sources),
                              capture_output=True, text=True, stdin=subprocess.DEVNULL)
    with open(log_path, "w") as log:
        log.write(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise RuntimeError(f"iverilog exited with {compiled.returncode}, see {log_path}")

    ran = subprocess.run(["vvp", "-n", image], cwd=workdir, capture_output=True, text=True,
                         stdin=subprocess.DEVNULL)
    with open(log_path, "a") as log:
        log.write(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise RuntimeError(f"vvp exited with {ran.returncode}, see {log_path}")
    return ran.stdout


def _lines(text):
    if not isinstance(text, str) or not text.strip():
        raise ValueError("simulator output is empty")
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if not FINISH.match(lines[-1]):
        raise ValueError("simulation did not reach $finish")
    return lines[:-1]


def _total(line, name):
    match = re.fullmatch(name + r" (\d+)", line)
    if not match:
        raise ValueError(f"last line is not '{name} N': {line!r}")
    return int(match.group(1))


def reset_unknowns(text):
    """Output bits left unknown after reset, from the reset bench's output.

    Every line must be a check, the closing total or Icarus's $finish
    notice, and the total must equal the sum of the checks.
    """
    lines = _lines(text)
    if len(lines) < 2:
        raise ValueError("no checks in the output")
    counted = 0
    labels = set()
    for line in lines[:-1]:
        check = CHECK.match(line)
        detail = RESET_CHECK.match(check.group(2)) if check else None
        if not detail:
            raise ValueError(f"unparsed line: {line!r}")
        if check.group(1) in labels:
            raise ValueError(f"check {check.group(1)} printed twice")
        labels.add(check.group(1))
        bits = detail.group(2) + detail.group(3)
        unknown = sum(1 for bit in bits if bit in "xzXZ")
        if unknown != int(detail.group(1)):
            raise ValueError(f"check {check.group(1)} counts {detail.group(1)} unknown bits but shows {bits}")
        counted += unknown
    total = _total(lines[-1], "reset_unknowns")
    if total != counted:
        raise ValueError(f"total {total} differs from the checks' sum {counted}")
    return total


def bench_failures(text, expected_checks=None):
    """Failed checks of the self-checking bench, from its output.

    Every line must be a pass or fail check, the closing 'checks N
    failures M' or Icarus's $finish notice; both counts must agree with the
    lines.
    """
    lines = _lines(text)
    if len(lines) < 2:
        raise ValueError("no checks in the output")
    passed = failed = 0
    for line in lines[:-1]:
        check = CHECK.match(line)
        detail = BENCH_CHECK.match(check.group(2)) if check else None
        if not detail:
            raise ValueError(f"unparsed line: {line!r}")
        if detail.group(1) == "pass":
            passed += 1
        else:
            failed += 1
    match = re.fullmatch(r"checks (\d+) failures (\d+)", lines[-1])
    if not match:
        raise ValueError(f"last line is not 'checks N failures M': {lines[-1]!r}")
    checks, failures = int(match.group(1)), int(match.group(2))
    if checks != passed + failed or failures != failed:
        raise ValueError(f"totals {checks} checks, {failures} failures differ from the lines "
                         f"({passed + failed} checks, {failed} failures)")
    # a bench that stopped short or skipped checks has not shown the logic working
    if expected_checks is not None and checks != expected_checks:
        raise ValueError(f"{checks} checks ran, the bench has {expected_checks}")
    return failures
