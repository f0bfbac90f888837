import math
import os
import re
import subprocess

OSDI_MODELS = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")

# case matters for the first two, because figure names may contain 'error'
ERROR_MARKS = ("Error", "error:")
ERROR_MARKS_ANY_CASE = (
    "no such vector",
    "simulation(s) aborted",
    "timestep too small",
    "doanalyses: ",
    "is not available or has zero length",
)

FIGURE = re.compile(
    r"^\s*([A-Za-z_][\w.:()\[\]]*)\s*=\s*"
    r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|[-+]?(?:nan|inf(?:inity)?))"
    r"(?:\s.*)?$",
    re.IGNORECASE,
)


# optran NOOPITER GMINSTEPS SRCSTEPS STEP STOP RAMP: Newton, then gmin and source stepping; a zero step turns
# the transient operating point off
OPTRAN_OFF = "optran 1 1 1 0 1 0"


def spiceinit_text():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise ValueError("PDK_ROOT is not set")
    folder = os.path.join(root, "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
    # no transient operating point: where Newton, gmin and source stepping fail, the whole filter's built-in
    # 10 us optran took 4.5 minutes and still failed; the benches start such a deck from a power-up instead
    lines = ["set num_threads=1", "set ng_nomodcheck", OPTRAN_OFF]
    for model in OSDI_MODELS:
        path = os.path.join(folder, model)
        if not os.path.isfile(path):
            raise ValueError(f"{path}: no such file")
        lines.append(f"osdi {path}")
    return "\n".join(lines) + "\n"


def error_lines(log_text, measures=()):
    """Lines of an ngspice log that show a failed run or a failed measure."""
    found = []
    for line in log_text.splitlines():
        lowered = line.lower()
        if any(mark in line for mark in ERROR_MARKS) or any(mark in lowered for mark in ERROR_MARKS_ANY_CASE):
            found.append(line.strip())
    if measures:
        try:
            figures = figure_lines(log_text, allow_empty=True)
        except ValueError as error:
            return found + [str(error)]
        for name in measures:
            if name.lower() not in figures:
                found.append(f"measure {name} printed no 'name = number' line")
    return found


def ngspice(deck_text, workdir, name, measures=()):
    """Run deck_text through ngspice in batch mode in workdir.

    Writes name.sp and .spiceinit, logs to name.log and returns the log
    text. Raises RuntimeError on a non-zero exit, on any error line of the
    log, or when a measure named in measures printed no figure.
    """
    if not isinstance(deck_text, str) or not deck_text.strip():
        raise ValueError("deck text is empty")
    if not re.fullmatch(r"[\w.-]+", name or ""):
        raise ValueError(f"run name {name!r} must be a plain file name")
    if not os.path.isdir(workdir):
        raise ValueError(f"{workdir}: no such folder")

    with open(os.path.join(workdir, ".spiceinit"), "w") as handle:
        handle.write(spiceinit_text())
    deck = os.path.join(workdir, name + ".sp")
    with open(deck, "w") as handle:
        handle.write(deck_text if deck_text.endswith("\n") else deck_text + "\n")

    log_path = os.path.join(workdir, name + ".log")
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", name + ".sp"], cwd=workdir,
                                stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    with open(log_path, errors="replace") as handle:
        log_text = handle.read()

    if result.returncode != 0:
        raise RuntimeError(f"ngspice exited with {result.returncode}, see {log_path}")
    problems = error_lines(log_text, measures)
    if problems:
        raise RuntimeError(f"ngspice run {name} failed ({log_path}):\n  " + "\n  ".join(problems[:20]))
    return log_text


def figure_lines(log_text, allow_empty=False):
    """Figures printed as 'name = number', keyed by lower-case name.

    Trailing text after the number (such as the 'at=' of a measure) is
    ignored. A figure printed twice, or as NaN or infinity, is an error.
    """
    if not isinstance(log_text, str):
        raise ValueError("log text is not a string")
    figures = {}
    for line in log_text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, text = match.group(1).lower(), match.group(2)
        value = float(text)
        if not math.isfinite(value):
            raise ValueError(f"figure {name} is {text}")
        if name in figures:
            raise ValueError(f"figure {name} is printed twice")
        figures[name] = value
    if not figures and not allow_empty:
        raise ValueError("no 'name = number' lines in the log")
    return figures
