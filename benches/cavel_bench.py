import math
import os
import re
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from cavel_meas import acmeas, netlist, rawfile, run, search, startvalues, state, thermal  # noqa: E402

# code nearest 1 GHz at tt in the high range (selectivity bench, tt: 1002 MHz), with the DAC over rppd
RESET_CODE = 42


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_VDDD", "SIGNOFF_TEMP")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SystemExit("not run by signoff: " + " ".join(missing) + " unset")
    env = {
        "dir": os.environ["SIGNOFF_DIR"],
        "header": os.environ["SIGNOFF_HEADER"],
        "netlist": os.environ["SIGNOFF_NETLIST"],
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "vddd": float(os.environ["SIGNOFF_VDDD"]),
        "temp": float(os.environ["SIGNOFF_TEMP"]),
    }
    return dict(env, netlist=electrothermal_netlist(env))


def electrothermal_netlist(env):
    """The cells with self-heating off in every npn13G2, for the static electrothermal operating point; every
    netlist that a bench derives starts from this copy."""
    path = os.path.join(env["dir"], "cells_electrothermal.spice")
    with open(env["netlist"]) as source:
        text = thermal.without_self_heating(source.read())
    with open(path, "w") as copy:
        copy.write(text)
    return path


def deck(template, params, env, control=None, stop=None, before=None):
    with open(os.path.join(ROOT, "benches", template)) as handle:
        lines = handle.read().replace("$ROOT", ROOT).splitlines()
    body = []
    for line in lines[1:]:
        if line.startswith(".param ") and "=" in line and not body_has_param(body):
            words = dict(item.split("=", 1) for item in line.split()[1:])
            for key, value in params.items():
                if key not in words:
                    raise ValueError(f"{template} has no parameter {key}")
                words[key] = repr(value) if isinstance(value, float) else str(value)
            line = ".param " + " ".join(f"{key}={value}" for key, value in words.items())
        body.append(line)
    text = "\n".join([lines[0], f".include {env['header']}", f".include {env['netlist']}"] + body) + "\n"
    if stop is not None:
        text, count = re.subn(r"^tran 5p \S+ 0 5p$", f"tran 5p {stop} 0 5p", text, flags=re.M)
        if count != 1:
            raise ValueError(f"{template}: no tran line to set")
    if control:
        text = text.replace("\n.endc", "\n" + "\n".join(control) + "\n.endc", 1)
    if before:
        text = text.replace("\nset num_threads=1\n", "\nset num_threads=1\n" + "\n".join(before) + "\n", 1)
    return text


def body_has_param(body):
    return any(line.startswith(".param ") for line in body)


# a 1 tohm shunt on every node conditions the matrix of every run and moves no node
SHUNT = ".option rshunt=1e12"

# decks of the whole filter or its core, which must print their ladder offsets
LADDER_DECKS = ("filter_ac.sp", "filter_tran.sp", "function_logic.sp", "cm_loop.sp")

# largest ladder common-mode offset from the reference that an operating point may show
LADDER_CM_LIMIT = 0.15


# largest differential dc at a ladder node or the output that an operating point may show: a cell's V-I stage is
# linear over about Ii Rv = 0.33 V, so a node held beyond that with no input has a cell out of its linear range,
# a latched state rather than an offset. The project row ladder_offset_mismatch holds the offset itself to what
# that range leaves beside the signal
LADDER_DM_LIMIT = 0.33

# the ladder nodes and the output, in the order that the decks print their differential dc
DM_NODES = ("v1", "i2", "v3", "i4", "v5", "out")


def printed_offsets(log, label, count, words):
    """The numbers of the deck's one 'label = ...' line, count of them; None where it printed none."""
    found = [line for line in log.splitlines() if line.startswith(label + " = ")]
    if not found:
        return None
    if len(found) > 1:
        raise ValueError(f"ladder {words} offsets printed more than once")
    try:
        offsets = [float(word) for word in found[0].split("=", 1)[1].split()]
    except ValueError:
        raise ValueError(f"garbled ladder {words} offsets: {found[0]}") from None
    if len(offsets) != count or not all(math.isfinite(value) for value in offsets):
        raise ValueError(f"garbled ladder {words} offsets: {found[0]}")
    return offsets


def ladder_dm_offsets(log):
    """Differential dc at V1, I2, V3, I4, V5 and the output, as the deck printed it; None where it printed none."""
    return printed_offsets(log, "ladder_dm_offsets", len(DM_NODES), "differential")


def ladder_balance_ok(log):
    """False where the operating point holds a differential dc beyond LADDER_DM_LIMIT at a ladder node or the output."""
    offsets = ladder_dm_offsets(log)
    if offsets is None:
        return None
    return max(abs(value) for value in offsets) <= LADDER_DM_LIMIT


def operating_point_ok(name, log, template):
    """False where a whole-filter deck's operating point lies off the ladder level or off balance; a ladder deck
    that printed either line fails."""
    level = ladder_level_ok(log)
    balance = ladder_balance_ok(log)
    if template in LADDER_DECKS:
        if level is None:
            raise RuntimeError(f"{name}: the deck printed no ladder common-mode offsets")
        if balance is None:
            raise RuntimeError(f"{name}: the deck printed no ladder differential offsets")
    if balance is False:
        print(f"{name}: differential dc beyond {LADDER_DM_LIMIT} V: {ladder_dm_offsets(log)}", file=sys.stderr)
    return level is not False and balance is not False


def ladder_cm_offsets(log):
    """Common-mode offsets of V1 to V5 from the reference, as the deck printed them; None where it printed none."""
    return printed_offsets(log, "ladder_cm_offsets", 5, "common-mode")


def ladder_level_ok(log):
    """False where the filter's operating point sits off the ladder level (a second DC solution)."""
    offsets = ladder_cm_offsets(log)
    if offsets is None:
        return None
    return max(abs(value) for value in offsets) <= LADDER_CM_LIMIT


def bare_netlist(env):
    """The cells without their .nodeset lines, which would leak into a uic start."""
    path = os.path.join(env["dir"], "cells_bare.spice")
    if not os.path.isfile(path):
        with open(env["netlist"]) as source, open(path, "w") as copy:
            copy.write("".join(line for line in source if not line.lower().startswith(".nodeset")))
    return path


# the drawn core, which the netlist holds as a flat extraction where the configuration lists its layout
EXTRACTED_CELL = "gyrator"


def schematic_text(cell):
    """The cell's schematic and every level below it, from spice/."""
    texts, pending = {}, [cell]
    while pending:
        name = pending.pop()
        with open(os.path.join(ROOT, "spice", name + ".sp")) as handle:
            texts[name] = handle.read()
        for line in texts[name].lower().splitlines():
            fields = [word for word in line.split() if "=" not in word]
            if line.startswith("x") and len(fields) > 2:
                kind = fields[-1]
                if kind not in texts and kind not in pending and os.path.isfile(os.path.join(ROOT, "spice", kind + ".sp")):
                    pending.append(kind)
    return "".join(texts[name] for name in sorted(texts))


def holds_extraction(env):
    with open(env["netlist"]) as handle:
        return re.search(rf"^\.subckt\s+{EXTRACTED_CELL}\s", handle.read(), re.M | re.I) is not None


def extracted_settings(env):
    """The netlist without the extracted core's shorted dummies, where the netlist holds the extraction; the
    netlist itself otherwise."""
    if not holds_extraction(env):
        return env["netlist"]
    path = os.path.join(env["dir"], "cells_extracted.spice")
    if not os.path.isfile(path):
        with open(env["netlist"]) as handle:
            text = handle.read()
        # the drawn dummies, every terminal on ground, left the matrix singular at their inner base in a
        # mismatch sample (tt, sample 3)
        text, _ = startvalues.without_shorted_devices(text, EXTRACTED_CELL)
        with open(path, "w") as copy:
            copy.write(text)
    return path


def seeded_netlist(env):
    """The netlist with the leaf cells' .nodeset lines mapped onto the extracted core's flat nets, where the
    netlist holds the extraction; the netlist itself otherwise. A start value for the same circuit, as the
    schematic core gets from its cells."""
    if not holds_extraction(env):
        return env["netlist"]
    path = os.path.join(env["dir"], "cells_seeded.spice")
    if not os.path.isfile(path):
        with open(env["netlist"]) as handle:
            text = handle.read()
        lines = startvalues.extracted_start_values(schematic_text(EXTRACTED_CELL), text, EXTRACTED_CELL)
        with open(path, "w") as copy:
            copy.write(startvalues.with_start_values(text, EXTRACTED_CELL, lines))
    return path


def schematic_core_netlist(env):
    """The cells without .nodeset lines and without the extracted core, so the decks' includes give its schematic."""
    path = os.path.join(env["dir"], "cells_schematic_core.spice")
    if not os.path.isfile(path):
        with open(bare_netlist(env)) as source:
            text = source.read()
        pattern = re.compile(rf"^\.subckt\s+{EXTRACTED_CELL}\s.*?^\.ends\s+{EXTRACTED_CELL}[ \t]*$", re.M | re.S | re.I)
        text, count = pattern.subn("", text)
        if count != 1:
            raise ValueError(f"no single extracted {EXTRACTED_CELL} in {env['netlist']}")
        with open(path, "w") as copy:
            copy.write(text)
    return path


# the power-up run whose last state starts an operating point that no other start reached: supplies ramp over
# 100 ns, the last 10 ns are kept; it runs cold (every dtemp zero), as start values only
POWERUP_RUN = ("op\ndestroy\ntran 0.2n 2u 0 0.2n uic\nwrite powerup.raw",
               "tran 0.2n 2u 1.99u 0.2n uic\nwrite powerup_state.raw")

# gear integration keeps the power-up going at -40 c, where trapezoidal steps drove a node to nan
POWERUP_OPTIONS = ".option rshunt=1e12 method=gear"


def core_names(whole):
    """Power-up state of the whole filter renamed for a deck that instantiates cavel_core as xdut."""
    renamed = {}
    for net, value in whole.items():
        if net.startswith("xdut.xcore."):
            renamed["xdut." + net[len("xdut.xcore."):]] = value
        elif net.startswith("xdut.") and "." not in net[len("xdut."):]:
            renamed[net[len("xdut."):]] = value
    return renamed


# whole-filter decks that may start from a power-up state, and how their nets are named
POWERUP_DECKS = {"filter_ac.sp": dict, "filter_tran.sp": dict, "cm_loop.sp": core_names}


# power-up start values of this process, by run folder, deck, code and range
POWERUP_STATES = {}


def powerup_nodesets(name, template, params, env):
    """.nodeset lines from the end of a whole-filter power-up at the same code and range, on the schematic core
    and renamed onto the extraction where the netlist holds it (at slow the extraction's own power-up
    stopped on a NaN in the output buffer); one power-up serves every deck of a run folder at that setting."""
    key = (env["dir"], template, params.get("code"), params.get("range_hi"))
    if key not in POWERUP_STATES:
        POWERUP_STATES[key] = powerup_run(name, template, params, env)
    return POWERUP_STATES[key]


def powerup_run(name, template, params, env):
    extracted = holds_extraction(env)
    bare = dict(env, netlist=schematic_core_netlist(env) if extracted else bare_netlist(env))
    text = deck("powerup.sp", {key: params[key] for key in ("code", "range_hi") if key in params}, bare)
    if POWERUP_RUN[0] not in text:
        raise ValueError("powerup.sp: no power-up run to shorten")
    text = text.replace(POWERUP_RUN[0], POWERUP_RUN[1])
    title, rest = text.split("\n", 1)
    workdir = os.path.join(env["dir"], name + "_powerup")
    os.makedirs(workdir, exist_ok=True)
    run.ngspice(thermal.without_self_heating(f"{title}\n{POWERUP_OPTIONS}\n{rest}"), workdir, "powerup_state")
    plot = rawfile.read_raw(os.path.join(workdir, "powerup_state.raw"))[0]
    whole = state.final_state(plot["vectors"])
    if extracted:
        paths = [path for path, _kind, _nets in netlist.devices(filter_text(env), {EXTRACTED_CELL})]
        with open(env["netlist"]) as handle:
            whole, left_out = startvalues.extracted_state(whole, paths, schematic_text(EXTRACTED_CELL),
                                                          handle.read(), EXTRACTED_CELL)
        print(f"power-up state of the schematic core on the extraction: {len(whole)} nodes, {left_out} left out")
    return state.nodeset_lines(POWERUP_DECKS[template](whole))


# decks that start the drawn core's extraction from its leaf cells' start values: the whole filter's, and the
# core alone between its loads, whose operating point at slow failed without them once the arrays were split
SEEDED_DECKS = ("filter_ac.sp", "filter_tran.sp", "function_logic.sp", "cm_loop.sp", "gyrator_loops.sp")


# hbt inventories and settled electrothermal states of this process, by run folder, deck and netlist
INVENTORIES = {}
THERMAL_STATES = {}


def inventory(text, workdir, name, key):
    """[(device, emitter count)] of every npn13G2 in a deck, from a run that only loads it."""
    if key in INVENTORIES:
        return INVENTORIES[key]
    listing_file = name + "_listing.txt"
    control = "\n".join([".control", "set num_threads=1"] + thermal.inventory_control(listing_file) + [".endc"])
    control_section(text)
    body = re.sub(r"^\.control$.*?^\.endc$", lambda _: control, text, count=1, flags=re.M | re.S)
    run.ngspice(body, workdir, name + "_inventory")
    with open(os.path.join(workdir, listing_file)) as handle:
        devices = thermal.parse_inventory(handle.read())
    if not devices and "npn13g2" in text.lower():
        raise RuntimeError(f"{name}: the deck holds npn13G2 lines but its inventory lists none")
    INVENTORIES[key] = devices
    return devices


def cooled_includes(text, workdir):
    """The deck with each of the project's own included files that holds an npn13G2 replaced by a copy without
    self-heating, in the run folder."""
    lines = text.split("\n")
    for index, line in enumerate(lines):
        words = line.split()
        sources = tuple(os.path.join(ROOT, folder) + os.sep for folder in ("spice", "benches"))
        if len(words) != 2 or words[0].lower() != ".include" or not words[1].startswith(sources):
            continue
        with open(words[1]) as handle:
            source = handle.read()
        cooled = thermal.without_self_heating(source)
        if cooled != source:
            path = os.path.join(workdir, "electrothermal_" + os.path.basename(words[1]))
            with open(path, "w") as copy:
                copy.write(cooled)
            lines[index] = f".include {path}"
    return "\n".join(lines)


# start values of this process, by key: .nodeset lines for every node from the state that the key's last run
# settled on, or from the same deck with every node shunted (START_SHUNTS)
START_VALUES = {}

# shunts on every node for a start: an operating point of the whole filter that failed from its cells' start
# values (gmin and source stepping too, in mismatch samples and at fast, -40 C) converged with one of them,
# though which one did moved from case to case; its node voltages then start the same deck with the next
# shunt up, and the last of those starts the deck itself (design notes)
START_SHUNTS = (1e8, 1e7, 1e6, 1e5)
START_TOP = 1e10


def with_start_values(text, workdir, name, nodesets):
    """The deck with .nodeset lines for every node after its title, and the .nodeset lines of its included
    netlists left out (copies in the run folder)."""
    path = os.path.join(workdir, name + "_nodesets.inc")
    with open(path, "w") as handle:
        handle.write("\n".join(nodesets) + "\n")
    lines = text.split("\n")
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) != 2 or words[0].lower() != ".include" or words[1] == path:
            continue
        with open(words[1]) as handle:
            source = handle.read()
        if ".nodeset" not in source.lower():
            continue
        copy = os.path.join(workdir, "without_nodesets_" + os.path.basename(words[1]))
        with open(copy, "w") as handle:
            handle.write("".join(part for part in source.splitlines(keepends=True)
                                 if not part.lower().startswith(".nodeset")))
        lines[index] = f".include {copy}"
    return "\n".join([lines[0], f".include {path}"] + lines[1:])


def shunted_start(text, workdir, name):
    """.nodeset lines for every node from an operating point of the deck with a shunt on every node: the first
    of START_SHUNTS that converges, then shunts ten times higher (or, where such a step fails, three times)
    each from the one before, up to START_TOP or the first half-step that fails."""
    body = re.sub(r"^\.option rshunt=\S+$\n?", "", text, flags=re.M | re.I)
    title, rest = body.split("\n", 1)

    def attempt(shunt, nodesets, tag):
        control = "\n".join([".control", "set num_threads=1", "op", f"wrnodev {tag}.txt", ".endc"])
        deck_text = re.sub(r"^\.control$.*?^\.endc$", lambda _: control,
                           f"{title}\n.option rshunt={shunt:g}\n{rest}", count=1, flags=re.M | re.S)
        if nodesets:
            deck_text = with_start_values(deck_text, workdir, tag, nodesets)
        try:
            run.ngspice(deck_text, workdir, tag)
        except RuntimeError:
            print(f"{name}: no operating point with {shunt:.3g} ohm on every node")
            return None
        with open(os.path.join(workdir, tag + ".txt")) as handle:
            return thermal.nodesets_from_listing(handle.read())

    for shunt in START_SHUNTS:
        nodesets = attempt(shunt, None, f"{name}_start_{round(10 * math.log10(shunt))}")
        if nodesets:
            break
    else:
        raise RuntimeError(f"{name}: no operating point with any of the start shunts {START_SHUNTS}")
    print(f"{name}: start values from {shunt:g} ohm on every node")
    while shunt < START_TOP:
        for factor in (10, 10 ** 0.5):
            higher = shunt * factor
            found = attempt(higher, nodesets, f"{name}_start_{round(10 * math.log10(higher))}")
            if found:
                break
        else:
            break
        shunt, nodesets = higher, found
        print(f"{name}: start values from {shunt:.3g} ohm on every node")
    return nodesets


def electrothermal_run(text, workdir, name, key, measures=(), final_op=False, tolerance=thermal.TOLERANCE_K,
                       fixed_state=None, powerup=None, powerup_first=False):
    """Run a deck on a static electrothermal operating point: every npn13G2 without self-heating, its dtemp
    set to its own dissipation times the kit's rth and iterated at each of the deck's 'op' lines (cavel_meas
    thermal). The first run of a key starts cold; later runs start from the state the last one settled on.
    fixed_state sets every dtemp from a state settled elsewhere, for a deck that can't run an operating point
    of its own before its analysis. Every node starts from the key's last state where it has one; the first
    run of a key whose operating point fails from its cells' start values is run once more from a shunted
    start (shunted_start)."""
    thermal.check_kit()
    text = cooled_includes(thermal.without_self_heating(text), workdir)
    started = time.monotonic()
    devices = inventory(text, workdir, name, key)
    state_file, nodes_file = name + "_thermal.txt", name + "_nodes.txt"
    if devices and fixed_state is not None:
        if set(fixed_state) != {device for device, _ in devices}:
            raise RuntimeError(f"{name}: the given electrothermal state is not of this deck's devices")
        lines = [f"alter @{device}[dtemp] = {fixed_state[device]:.6g}" for device, _ in devices]
        text = text.replace("\nset num_threads=1\n", "\nset num_threads=1\n" + "\n".join(lines) + "\n", 1)
        if lines[0] not in text:
            raise RuntimeError(f"{name}: no control section to set the electrothermal state in")
    plain, extra_starts = text, []
    if devices and fixed_state is None:
        text = thermal.with_iteration(text, devices, THERMAL_STATES.get(key), final_op, state_file, tolerance,
                                      nodes_file)
    single = len(re.findall(r"^op$", control_section(plain), re.M)) == 1
    # the cells' own start values first: in the common-mode loop decks every node started from the state of the
    # deck before (same dc circuit) failed where the cells' values converged
    starts = [None] + ([START_VALUES[key]] if key in START_VALUES else [])
    if devices and fixed_state is None and single:
        # a power-up state before the shunted continuation: the common-mode loop decks at code 63 (fast) came
        # through only from it, after minutes in the shunted attempts
        starts += (["powerup"] if powerup else []) + ["shunted", "stepwise"]
        if powerup and powerup_first:
            # a deck at a setting whose power-up state a deck before it needed starts from that state
            starts.remove("powerup")
            starts.insert(0, "powerup")
    index, retried_own = 0, False
    while index < len(starts):
        start = starts[index]
        attempt_started = time.time()
        index += 1
        try:
            if start == "shunted":
                start = shunted_start(plain, workdir, name)
            elif start == "powerup":
                print(f"{name}: starting from a power-up state")
                start = powerup()
            elif start == "stepwise":
                print(f"{name}: each operating point again in a run of its own")
                log = stepwise_run(plain, workdir, name, key, devices, measures, tolerance, extra_starts)
                print(f"run {name}: {time.monotonic() - started:.1f} s")
                return log
            if start is not None:
                extra_starts.append(start)
            log = run.ngspice(text if start is None else with_start_values(text, workdir, name, start),
                              workdir, name, measures)
            break
        except RuntimeError as error:
            if index == len(starts):
                raise
            # an iteration that settled before the analysis failed leaves its own node voltages, the nearest start
            own = os.path.join(workdir, nodes_file)
            if (not retried_own and os.path.isfile(own) and os.path.getmtime(own) >= attempt_started and devices
                    and fixed_state is None):
                retried_own = True
                with open(own) as handle:
                    starts.insert(index, thermal.nodesets_from_listing(handle.read()))
                os.remove(own)
                print(f"{name}: the electrothermal state settled; the analysis again from its node voltages")
            failed_log = os.path.join(workdir, f"{name}_failed{index}.log")
            if os.path.isfile(os.path.join(workdir, name + ".log")):
                os.replace(os.path.join(workdir, name + ".log"), failed_log)
            print(f"{name}: an operating point failed ({error.args[0].splitlines()[0]}; {failed_log})")
    elapsed = time.monotonic() - started
    if devices and fixed_state is not None:
        THERMAL_STATES[key] = dict(fixed_state)
        print(f"electrothermal state of {name}: {len(devices)} hbts, set from a settled state")
    elif devices:
        found = thermal.summaries(log)
        if not found:
            raise RuntimeError(f"{name}: the run printed no electrothermal state")
        THERMAL_STATES[key] = thermal.read_state(os.path.join(workdir, state_file), devices)
        with open(os.path.join(workdir, nodes_file)) as handle:
            START_VALUES[key] = thermal.nodesets_from_listing(handle.read())
        for steps, last, ratio, hottest in found:
            print(f"electrothermal state of {name}: {len(devices)} hbts, {steps} steps, last step {last:.3g} K, "
                  f"step ratio {ratio:.3g}, hottest {hottest:.3g} K")
    print(f"run {name}: {elapsed:.1f} s")
    return log


def control_section(text):
    match = re.search(r"^\.control$(.*?)^\.endc$", text, re.M | re.S)
    if not match:
        raise ValueError("deck has no control section")
    return match.group(1)


def stepwise_run(text, workdir, name, key, devices, measures, tolerance, extra_starts=()):
    """The static electrothermal state with each operating point in an ngspice run of its own, for a deck of
    one operating point whose run failed: an operating point that fails is solved again from other start
    values (the last one solved, the cells' own, a shunted start) before the iteration goes on, and the deck
    then runs once on the settled dtemps from the last state's node voltages."""
    starts = [None, START_VALUES.get(key)] + list(extra_starts)
    count = len(devices)
    solved = []

    def with_dtemps(deck_text, dtemps, extra):
        lines = [f"alter @{device}[dtemp] = {value:.9g}" for (device, _), value in zip(devices, dtemps)]
        control = "\n".join([".control", "set num_threads=1"] + lines + extra + [".endc"])
        return re.sub(r"^\.control$.*?^\.endc$", lambda _: control, deck_text, count=1, flags=re.M | re.S)

    def attempt(deck_text, tag, tried, run_measures=()):
        failure = None
        for start in starts + ([solved[-1]] if solved else []):
            if start in tried:
                continue
            tried.append(start)
            body = deck_text if start is None else with_start_values(deck_text, workdir, tag, start)
            try:
                return run.ngspice(body, workdir, tag, run_measures), start
            except RuntimeError as error:
                failure = error
                print(f"{tag}: operating point failed ({error.args[0].splitlines()[0]})")
        raise failure

    steps = []

    def power_of(dtemps):
        tag = f"{name}_step{len(steps)}"
        extra = ["op", f"let et_p = vector({count})*0"]
        extra += [f"let et_p[{index}] = @{device}[p]" for index, (device, _) in enumerate(devices)]
        extra += [f"print et_p > {tag}_power.txt", f"wrnodev {tag}_nodes.txt"]
        attempt(with_dtemps(re.sub(r"^\.control$.*?^\.endc$", ".control\n.endc", text, count=1,
                                   flags=re.M | re.S), dtemps, extra), tag, [])
        with open(os.path.join(workdir, tag + "_nodes.txt")) as handle:
            solved.append(thermal.nodesets_from_listing(handle.read()))
        steps.append(tag)
        powers = thermal.read_state(os.path.join(workdir, tag + "_power.txt"), devices)
        return [powers[device] for device, _ in devices]

    seeds = THERMAL_STATES.get(key)
    dtemps, count_steps, last, ratio = thermal.settle(power_of, [nx for _, nx in devices],
                                                      [seeds[device] for device, _ in devices] if seeds else None,
                                                      tolerance)
    THERMAL_STATES[key] = {device: value for (device, _), value in zip(devices, dtemps)}
    START_VALUES[key] = solved[-1]
    print(f"electrothermal state of {name}: {count} hbts, {count_steps} steps, last step {last:.3g} K, "
          f"step ratio {ratio:.3g}, hottest {max(dtemps):.3g} K (an operating point a run)")

    # the deck itself on the settled dtemps
    lines = [f"alter @{device}[dtemp] = {value:.9g}" for (device, _), value in zip(devices, dtemps)]
    deck_text = text.replace("\nset num_threads=1\n", "\nset num_threads=1\n" + "\n".join(lines) + "\n", 1)
    if lines[0] not in deck_text:
        raise RuntimeError(f"{name}: no control section to set the electrothermal state in")
    log, _ = attempt(deck_text, name, [], measures)
    return log


def simulate(name, template, params, env, control=None, stop=None, before=None, state_from=None):
    """Run a bench deck on its static electrothermal operating point. A whole-filter deck whose operating point
    fails, or lands off the ladder level or balance, fails the run. state_from=(template, params) takes the
    electrothermal state from an operating point of that deck instead, for a deck whose analysis must be its
    first (the control logic's co-simulation starts once a process)."""
    workdir = os.path.join(env["dir"], name)
    os.makedirs(workdir, exist_ok=True)
    fixed = None
    if state_from is not None:
        source_template, source_params = state_from
        simulate(name + "_state", source_template, source_params, env)
        fixed = THERMAL_STATES[(env["dir"], source_template, netlist_of(source_template, env))]
    source_env = env
    env = dict(env, netlist=netlist_of(template, env))
    text = deck(template, params, env, control, stop, before)
    title, rest = text.split("\n", 1)
    powerup, known = None, False
    if template in POWERUP_DECKS:
        setting = {key: params[key] for key in ("code", "range_hi") if key in params}
        powerup = lambda: powerup_nodesets(name, template, setting, source_env)  # noqa: E731
        known = (source_env["dir"], template, setting.get("code"), setting.get("range_hi")) in POWERUP_STATES
    log = electrothermal_run(f"{title}\n{SHUNT}\n{rest}", workdir, name, (env["dir"], template, env["netlist"]),
                             fixed_state=fixed, powerup=powerup, powerup_first=known)
    if not operating_point_ok(name, log, template):
        raise RuntimeError(f"{name}: the operating point lies off the ladder level or balance "
                           f"(common mode {ladder_cm_offsets(log)}, differential {ladder_dm_offsets(log)})")
    return workdir, log


def netlist_of(template, env):
    """The netlist that a deck runs on."""
    if template in LADDER_DECKS:
        env = dict(env, netlist=extracted_settings(env))
    if template in SEEDED_DECKS:
        env = dict(env, netlist=seeded_netlist(env))
    return env["netlist"]


# the dense AC segment around the band edge, in points a decade and in times the cutoff of the coarse sweep
DENSE_PER_DECADE = 1000
DENSE_BAND = (0.45, 1.15)


def response(code, range_hi, env, tag="", dense=None):
    """The filter's AC response at one code. dense=(lo, hi) adds a segment of DENSE_PER_DECADE points a decade
    from lo to hi Hz in the same run, merged into the coarse sweep."""
    frequency, gain, _ = ac_run(code, range_hi, env, tag, dense)
    return frequency, gain


def ac_run(code, range_hi, env, tag="", dense=None):
    """response() with the run's log."""
    params = {"code": code, "range_hi": range_hi}
    if dense is None:
        workdir, log = simulate(f"ac_{code}_{range_hi}{tag}", "filter_ac.sp", params, env)
    else:
        control = [f"ac dec {DENSE_PER_DECADE} {dense[0]:.6g} {dense[1]:.6g}", "let hd = v(outp)-v(outn)",
                   "wrdata filter_ac_dense.txt hd"]
        workdir, log = simulate(f"ac_{code}_{range_hi}{tag}_dense", "filter_ac.sp", params, env, control=control)
    frequency, values = rawfile.read_wrdata(os.path.join(workdir, "filter_ac.txt"), 1, is_complex=True)
    if dense is None:
        return frequency, values[:, 0], log
    dense_frequency, dense_values = rawfile.read_wrdata(os.path.join(workdir, "filter_ac_dense.txt"), 1,
                                                        is_complex=True)
    return (*acmeas.merged(frequency, values[:, 0], dense_frequency, dense_values[:, 0]), log)


def dense_band(*cutoffs):
    return DENSE_BAND[0] * min(cutoffs), DENSE_BAND[1] * max(cutoffs)


def passband(code, range_hi, env, fc_coarse):
    """Cutoff, ripple, rejection and the differential dc at V1 to V5 and the output (V) at one code, read with
    the dense segment around the coarse cutoff."""
    frequency, gain, log = ac_run(code, range_hi, env, dense=dense_band(fc_coarse))
    offsets = ladder_dm_offsets(log)
    if offsets is None:
        raise RuntimeError(f"code {code}: the AC deck printed no ladder differential offsets")
    fc = acmeas.cutoff_hz(frequency, gain)
    return fc, acmeas.passband_ripple_db(frequency, gain, fc), acmeas.rejection_db(frequency, gain, fc), offsets


def cutoff(code, range_hi, env):
    frequency, gain = response(code, range_hi, env)
    return acmeas.cutoff_hz(frequency, gain)


def transient(name, params, env, stop="70n", control=None, before=None, template="filter_tran.sp"):
    workdir, log = simulate(name, template, params, env, control, stop, before)
    time, values = rawfile.read_wrdata(os.path.join(workdir, "filter_tran.txt"), 1)
    return workdir, time, values[:, 0]


def figure(name, value):
    print(f"{name} = {value:.6g}")


def tuned_code(env, target_hz=1e9, range_hi=1):
    """Code whose cutoff lies nearest the target in the range, with that code's coarse response."""
    responses = {}

    def cutoff_of(code):
        responses[code] = response(code, range_hi, env)
        return acmeas.cutoff_hz(*responses[code])

    # the DAC law gives the code from the reset code's cutoff; the search then brackets the target
    code, fc, _ = search.nearest_code_by_law(cutoff_of, target_hz, start=RESET_CODE)
    return code, fc, responses[code]


def filter_text(env):
    """The leaf cells, every level above them and the bench's own instance lines, for device scans."""
    text = open(env["netlist"]).read()
    for name in ("voorman", "gin", "voorman_sense", "voorman_return", "gyrator", "cavel_core", "cavel"):
        # a listed cell (the drawn gyrator's extraction) is already in the netlist, and ngspice keeps that first one
        if not re.search(rf"^\.subckt\s+{name}\s", text, re.M | re.I):
            text += open(os.path.join(ROOT, "spice", name + ".sp")).read()
    text += open(os.path.join(ROOT, "benches", "sampler.sp")).read()
    return text + "xdut inp inn outp outn c0 c1 c2 c3 c4 c5 rh vcc vddd 0 cavel\nxs outp outn clk 0 sampler\n"
