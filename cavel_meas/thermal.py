"""Static electrothermal operating point: every HBT runs with selft=0 and its dtemp set to its own dissipation
times the kit's thermal resistance, iterated to a fixed point. ngspice's VBIC loads the thermal node's row with
the wrong sign on every derivative of its heat source, so its own self-heating is not used."""
import math
import os
import re

# npn13G2 in the kit: rth = 3.26e3 (4/Nx)^0.9 K/W, cth = 1.6e-12 (Nx/4)^0.95 J/K, ikf = 0.009 Nx/4 A
RTH_COEFFICIENT = 3.26e3
RTH_EXPONENT = 0.9
CTH_COEFFICIENT = 1.6e-12
CTH_EXPONENT = 0.95
IKF_PER_NX = 0.009 / 4
KIT_LINES = ("ikf = '0.009*(Nx*0.25)'", "cth = '1.60E-12*(Nx*0.25)**0.95'", "rth = '1*selft*3.26E+03*(4/Nx)**0.9'")
KIT_FILE = ("ihp-sg13g2", "libs.tech", "ngspice", "models", "sg13g2_hbt_mod.lib")

# stop rule: the last step times L / (1 - L) under 0.05 K, L the ratio of the last two steps
TOLERANCE_K = 0.05
MAX_STEPS = 12

DEVICE_SUFFIX = ".qnpn13g2"
MODEL_SUFFIX = ":npn13g2_nx_vbic"


def rth(nx):
    """Thermal resistance of one npn13G2 instance in K/W."""
    nx = float(nx)
    if not nx > 0 or not math.isfinite(nx):
        raise ValueError(f"emitter count {nx!r} is not positive")
    return RTH_COEFFICIENT * (4 / nx) ** RTH_EXPONENT


def thermal_corner_hz(nx):
    """1 / (2 pi rth cth) of one npn13G2 instance."""
    return 1 / (2 * math.pi * rth(nx) * CTH_COEFFICIENT * (float(nx) / 4) ** CTH_EXPONENT)


def check_kit(root=None):
    """The kit's npn13G2 must still carry the formulas that the constants above were read from."""
    root = root or os.environ.get("PDK_ROOT")
    if not root:
        raise ValueError("PDK_ROOT is not set")
    path = os.path.join(root, *KIT_FILE)
    with open(path, encoding="latin-1") as handle:
        text = handle.read()
    match = re.search(r"^\.subckt npn13G2 .*?^\.ends npn13G2", text, re.M | re.S)
    if not match:
        raise ValueError(f"{path}: no subcircuit npn13G2")
    for line in KIT_LINES:
        if line not in match.group(0):
            raise ValueError(f"{path}: npn13G2 no longer reads {line}")


# self-heating off on every npn13G2 instance of a netlist
_HBT_LINE = re.compile(r"^(x\S*\s.*\snpn13g2)(\s.*)?$", re.I)


def without_self_heating(text):
    """The netlist text with selft=0 on every npn13G2 subcircuit instance; one that sets selft already fails."""
    lines = text.split("\n")
    for index, line in enumerate(lines):
        body, mark, comment = line.partition(";")
        match = _HBT_LINE.match(body.rstrip())
        if not match:
            continue
        if re.search(r"\bselft\s*=", body, re.I):
            raise ValueError(f"instance sets selft already: {line.strip()}")
        lines[index] = body.rstrip() + " selft=0" + (" " + mark + comment if mark else "")
    return "\n".join(lines)


# inventory run: the expanded netlist, whose device and model lines carry full names and evaluated parameters
# (show and showmod cut names at 21 characters); written to a file, away from the log's warnings
def inventory_control(listing_file):
    return [f"listing expand > {listing_file}", "quit 0"]


_DEVICE_LINE = re.compile(r"^\s*\d+\s*:\s*(q\S*)\s+(.*)$", re.I)
_MODEL_LINE = re.compile(r"^\s*\d+\s*:\s*\.model\s+(\S+)\s+(\S+)\s+(.*)$", re.I)


def _model_value(words, key, model):
    match = re.search(rf"(?:^|\s){key}=\s*(\S+)", words, re.I)
    if not match:
        raise ValueError(f"model {model} lists no {key}")
    try:
        value = float(match.group(1))
    except ValueError:
        raise ValueError(f"model {model}: garbled {key} {match.group(1)!r}") from None
    if not math.isfinite(value):
        raise ValueError(f"model {model}: {key} is {value}")
    return value


def parse_inventory(listing):
    """[(device, emitter count)] of every npn13G2 instance from an expanded listing, in the netlist's order.
    A listing that does not end on its .end line, a bipolar device that is not an npn13G2, a device without
    its model line, a model without ikf or rth, or an rth that is not zero (self-heating still on) fails."""
    lines = [line for line in listing.splitlines() if line.strip()]
    if not lines or not re.match(r"^\s*\d+\s*:\s*\.end\s*$", lines[-1], re.I):
        raise ValueError("the expanded listing does not end on its .end line")
    start, end = -1, len(lines) - 1

    instances, models = [], {}
    for line in lines[start + 1:end]:
        match = _MODEL_LINE.match(line)
        if match:
            name, kind, words = match.groups()
            if kind.lower() in ("npn", "pnp"):
                models[name.lower()] = words
            continue
        match = _DEVICE_LINE.match(line)
        if match:
            device, words = match.group(1).lower(), match.group(2).split()
            found = [word for word in words if word.lower().endswith(MODEL_SUFFIX)]
            if not device.endswith(DEVICE_SUFFIX) or len(found) != 1:
                raise ValueError(f"{device} is not an npn13G2")
            instances.append((device, found[0].lower()))

    devices, seen = [], set()
    for device, model in instances:
        if device in seen:
            raise ValueError(f"device {device} listed twice")
        seen.add(device)
        if model not in models:
            raise ValueError(f"model {model} of {device} not listed")
        ikf = _model_value(models[model], "ikf", model)
        thermal = _model_value(models[model], "rth", model)
        if thermal != 0:
            raise ValueError(f"{device} still self-heats (rth {thermal:g})")
        nx = ikf / IKF_PER_NX
        if not nx > 0:
            raise ValueError(f"{device}: ikf {ikf:g} gives no emitter count")
        devices.append((device, round(nx, 6)))
    return devices


def iteration_lines(devices, seeds=None, final_op=True, state_file=None, tolerance=TOLERANCE_K,
                    max_steps=MAX_STEPS, first=True, nodes_file=None):
    """ngspice control lines that stand in for one 'op': op, then every device's dtemp set to its dissipation
    times its rth, repeated until the stop rule holds; a run that does not stop within max_steps prints an
    error line. The settled dtemps are set at the end; where final_op is false the vectors left are those of the
    last state solved, one step behind them, and the deck's next analysis solves the settled state itself.
    seeds gives start values by device (K) for the first iteration of a run; a later one (first false) starts
    from the state that the one before it settled on. Every iteration sets every device's dtemp before its first
    op, so a reset or a temperature change between two of them leaves none behind."""
    if not devices:
        raise ValueError("no HBTs to iterate")
    seeds = seeds or {}
    unknown = set(seeds) - {device for device, _ in devices}
    if unknown:
        raise ValueError(f"seeds for devices not in the circuit: {sorted(unknown)[:3]}")
    count = len(devices)
    # the loop's vectors live in the constants plot, which every op plot falls back on
    lines = [f"* electrothermal state of {count} hbts", "setplot const"]
    if first:
        lines += [f"let et_rth = vector({count})*0", f"let et_dt = vector({count})*0",
                  f"let et_new = vector({count})*0", "let et_step = 0", "let et_hot = 0"]
        for index, (device, nx) in enumerate(devices):
            lines.append(f"let et_rth[{index}] = {rth(nx):.6g}")
        for index, (device, _) in enumerate(devices):
            if device in seeds:
                value = float(seeds[device])
                if not math.isfinite(value):
                    raise ValueError(f"seed for {device} is {value}")
                lines.append(f"let et_dt[{index}] = {value:.6g}")
    apply = [f"alter @{device}[dtemp] = et_dt[{index}]" for index, (device, _) in enumerate(devices)]
    lines += apply
    lines += [f"let et_p = vector({count})*0", "let et_count = 0", "let et_last = 0", "let et_ratio = 1",
              "let et_settled = 0", "while et_settled = 0", "op"]
    lines += [f"let et_p[{index}] = @{device}[p]" for index, (device, _) in enumerate(devices)]
    lines += ["let et_new = et_p*et_rth",
              "let et_hot = vecmax(et_new)",
              "let et_step = vecmax(abs(et_new - et_dt))",
              "let et_count = et_count + 1",
              "if et_step > -1",
              "else",
              'echo "Error: electrothermal state: a dissipation is not a number after $&et_count steps"',
              "quit 1",
              "end",
              "if et_count > 1",
              "if et_last > 0",
              "let et_ratio = et_step/et_last",
              "else",
              "let et_ratio = 0",
              "end",
              "if et_ratio < 1",
              f"if et_step*et_ratio/(1 - et_ratio) < {tolerance:g}",
              "let et_settled = 1",
              "end",
              "end",
              "end",
              "if et_settled = 0",
              f"if et_count >= {max_steps}",
              f'echo "Error: electrothermal state not settled after {max_steps} steps, last step $&et_step K"',
              "quit 1",
              "end",
              "let et_dt = et_new",
              "let et_last = et_step",
              # one op plot is left, as one op would leave, so the deck's plot names (ac1 and so on) hold
              ] + apply + ["destroy", "end", "end",
              'echo "electrothermal state: $&et_count steps, last step $&et_step K, step ratio $&et_ratio,'
              ' hottest $&et_hot K"']
    # the settled estimate is the one within the stop rule's bound; the state solved last is one step behind it
    lines += ["let et_dt = et_new"] + apply
    if final_op:
        lines += ["destroy", "op"]
    if nodes_file:
        lines.append(f"wrnodev {nodes_file}")
    if state_file:
        lines.append(f"print et_new > {state_file}")
    return lines


STATE_LINE = re.compile(r"^electrothermal state: (\d+) steps, last step (\S+) K, step ratio (\S+), hottest (\S+) K$")


def summaries(log):
    """(steps, last step in K, step ratio, hottest device's rise in K) of every iteration a log shows."""
    found = []
    for line in log.splitlines():
        match = STATE_LINE.match(line.strip())
        if match:
            values = [float(word) for word in match.groups()]
            if not all(math.isfinite(value) for value in values):
                raise ValueError(f"garbled electrothermal summary: {line.strip()}")
            found.append((int(values[0]), values[1], values[2], values[3]))
    return found


def read_state(path, devices):
    """{device: dtemp} from a state file that iteration_lines printed, in the devices' order."""
    values = []
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if len(words) == 2 and words[0].isdigit():
                if int(words[0]) != len(values):
                    raise ValueError(f"{path}: index {words[0]} out of order")
                values.append(float(words[1]))
    if len(values) != len(devices):
        raise ValueError(f"{path}: {len(values)} values for {len(devices)} devices")
    if not all(math.isfinite(value) for value in values):
        raise ValueError(f"{path}: a value is not finite")
    return {device: value for (device, _), value in zip(devices, values)}


def with_iteration(text, devices, seeds=None, final_op=True, state_file=None, tolerance=TOLERANCE_K,
                   nodes_file=None):
    """A deck whose every control-section 'op' line is replaced by the electrothermal iteration. A deck with
    HBTs but no such line fails: it has no operating point to stand in for."""
    out, inside, replaced = [], False, 0
    for line in text.split("\n"):
        word = line.strip().lower()
        if word == ".control":
            inside = True
        elif word == ".endc":
            inside = False
        if inside and word == "op":
            out += iteration_lines(devices, seeds, final_op, state_file, tolerance, first=not replaced,
                                   nodes_file=nodes_file)
            replaced += 1
        else:
            out.append(line)
    if not replaced:
        raise ValueError("deck has no 'op' line in its control section")
    return "\n".join(out)


def settle(power_of, nx, seeds=None, tolerance=TOLERANCE_K, max_steps=MAX_STEPS):
    """The same iteration in Python, for tests and small studies: power_of(dtemps) gives each device's
    dissipation in W. Returns (dtemps, steps, last step, ratio)."""
    resistances = [rth(value) for value in nx]
    dtemps = list(seeds) if seeds is not None else [0.0] * len(nx)
    if len(dtemps) != len(nx):
        raise ValueError("one seed a device")
    last = 0.0
    for count in range(1, max_steps + 1):
        powers = power_of(list(dtemps))
        if len(powers) != len(nx):
            raise ValueError(f"{len(powers)} dissipations for {len(nx)} devices")
        powers = [float(value) for value in powers]
        if not all(math.isfinite(value) for value in powers):
            raise ValueError("a dissipation is not finite")
        new = [power * resistance for power, resistance in zip(powers, resistances)]
        step = max(abs(a - b) for a, b in zip(new, dtemps))
        if count > 1:
            ratio = step / last if last > 0 else 0.0
            if ratio < 1 and step * ratio / (1 - ratio) < tolerance:
                return new, count, step, ratio
        dtemps, last = new, step
    raise ValueError(f"electrothermal state not settled after {max_steps} steps, last step {last:g} K")


def nodesets_from_listing(text):
    """.nodeset lines from the .ic lines that ngspice's wrnodev writes; a file without any fails."""
    lines = []
    for line in text.splitlines():
        match = re.match(r"^\.ic\s+(v\([^)]+\))\s*=\s*(\S+)\s*$", line.strip(), re.I)
        if match:
            value = float(match.group(2))
            if not math.isfinite(value):
                raise ValueError(f"start value {line.strip()} is not finite")
            lines.append(f".nodeset {match.group(1)}={value:.9g}")
        elif line.strip() and not line.startswith("*"):
            raise ValueError(f"unparsed start-value line: {line.strip()}")
    if not lines:
        raise ValueError("no start values in the file")
    return lines

