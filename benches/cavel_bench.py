import math
import os
import re
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from cavel_meas import acmeas, netlist, rawfile, run, search, startvalues, thermal  # noqa: E402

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


def ladder_dm_offsets(log):
    """Differential dc at V1, I2, V3, I4, V5 and the output, as the deck printed it; None where it printed none."""
    found = [line for line in log.splitlines() if line.startswith("ladder_dm_offsets = ")]
    if not found:
        return None
    if len(found) > 1:
        raise ValueError("ladder differential offsets printed more than once")
    try:
        offsets = [float(word) for word in found[0].split("=", 1)[1].split()]
    except ValueError:
        raise ValueError(f"garbled ladder differential offsets: {found[0]}") from None
    if len(offsets) != len(DM_NODES) or not all(math.isfinite(value) for value in offsets):
        raise ValueError(f"garbled ladder differential offsets: {found[0]}")
    return offsets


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
    found = [line for line in log.splitlines() if line.startswith("ladder_cm_offsets = ")]
    if not found:
        return None
    if len(found) > 1:
        raise ValueError("ladder common-mode offsets printed more than once")
    try:
        offsets = [float(word) for word in found[0].split("=", 1)[1].split()]
    except ValueError:
        raise ValueError(f"garbled ladder offsets: {found[0]}") from None
    if len(offsets) != 5 or not all(math.isfinite(value) for value in offsets):
        raise ValueError(f"garbled ladder offsets: {found[0]}")
    return offsets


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
    control = [".control", "set num_threads=1"] + thermal.inventory_control(listing_file) + [".endc"]
    lines, inside = [], False
    for line in text.split("\n"):
        word = line.strip().lower()
        if word == ".control":
            inside = True
        elif word == ".endc":
            inside = False
        elif not inside and word != ".end":
            lines.append(line)
    run.ngspice("\n".join(lines + control + [".end"]), workdir, name + "_inventory")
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


def electrothermal_run(text, workdir, name, key, measures=(), final_op=False, tolerance=thermal.TOLERANCE_K,
                       fixed_state=None):
    """Run a deck on a static electrothermal operating point: every npn13G2 without self-heating, its dtemp
    set to its own dissipation times the kit's rth and iterated at each of the deck's 'op' lines (cavel_meas
    thermal). The first run of a key starts cold; later runs start from the state the last one settled on.
    fixed_state sets every dtemp from a state settled elsewhere, for a deck that can't run an operating point
    of its own before its analysis."""
    thermal.check_kit()
    text = cooled_includes(thermal.without_self_heating(text), workdir)
    started = time.monotonic()
    devices = inventory(text, workdir, name, key)
    state_file = name + "_thermal.txt"
    if devices and fixed_state is not None:
        if set(fixed_state) != {device for device, _ in devices}:
            raise RuntimeError(f"{name}: the given electrothermal state is not of this deck's devices")
        lines = [f"alter @{device}[dtemp] = {fixed_state[device]:.6g}" for device, _ in devices]
        text = text.replace("\nset num_threads=1\n", "\nset num_threads=1\n" + "\n".join(lines) + "\n", 1)
        if lines[0] not in text:
            raise RuntimeError(f"{name}: no control section to set the electrothermal state in")
    elif devices:
        text = thermal.with_iteration(text, devices, THERMAL_STATES.get(key), final_op, state_file, tolerance)
    log = run.ngspice(text, workdir, name, measures)
    elapsed = time.monotonic() - started
    if devices and fixed_state is not None:
        THERMAL_STATES[key] = dict(fixed_state)
        print(f"electrothermal state of {name}: {len(devices)} hbts, set from a settled state")
    elif devices:
        found = thermal.summaries(log)
        if not found:
            raise RuntimeError(f"{name}: the run printed no electrothermal state")
        THERMAL_STATES[key] = thermal.read_state(os.path.join(workdir, state_file), devices)
        for steps, last, ratio, hottest in found:
            print(f"electrothermal state of {name}: {len(devices)} hbts, {steps} steps, last step {last:.3g} K, "
                  f"step ratio {ratio:.3g}, hottest {hottest:.3g} K")
    print(f"run {name}: {elapsed:.1f} s")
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
    env = dict(env, netlist=netlist_of(template, env))
    text = deck(template, params, env, control, stop, before)
    title, rest = text.split("\n", 1)
    log = electrothermal_run(f"{title}\n{SHUNT}\n{rest}", workdir, name, (env["dir"], template, env["netlist"]),
                             fixed_state=fixed)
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
