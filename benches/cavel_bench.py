import math
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from cavel_meas import acmeas, netlist, rawfile, run, search, startvalues, state  # noqa: E402

# code nearest 1 GHz at tt in the high range (selectivity bench, tt: 1002 MHz), with the DAC over rppd
RESET_CODE = 42


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_VDDD", "SIGNOFF_TEMP")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SystemExit("not run by signoff: " + " ".join(missing) + " unset")
    return {
        "dir": os.environ["SIGNOFF_DIR"],
        "header": os.environ["SIGNOFF_HEADER"],
        "netlist": os.environ["SIGNOFF_NETLIST"],
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "vddd": float(os.environ["SIGNOFF_VDDD"]),
        "temp": float(os.environ["SIGNOFF_TEMP"]),
    }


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

# decks of the whole filter or its core, which must print their ladder offsets and can start from a power-up
LADDER_DECKS = ("filter_ac.sp", "filter_tran.sp", "function_logic.sp", "cm_loop.sp")

# largest ladder common-mode offset from the reference that an operating point may show
LADDER_CM_LIMIT = 0.15

# the power-up run that seeds an operating point: supplies ramp over 100 ns, the last 10 ns are kept
POWERUP_RUN = ("tran 0.2n 2u 0 0.2n uic\nwrite powerup.raw", "tran 0.2n 2u 1.99u 0.2n uic\nwrite powerup_state.raw")

# gear integration keeps the power-up going at -40 c, where trapezoidal steps drove a thermal node to nan
POWERUP_OPTIONS = ".option rshunt=1e12 method=gear"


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


def ladder_level_ok(log):
    """False where the filter's operating point sits off the ladder level (a second DC solution)."""
    for line in log.splitlines():
        if line.startswith("ladder_cm_offsets = "):
            offsets = [float(word) for word in line.split("=", 1)[1].split()]
            if len(offsets) != 5:
                raise ValueError(f"garbled ladder offsets: {line}")
            return max(abs(value) for value in offsets) <= LADDER_CM_LIMIT
    return None


def bare_netlist(env):
    """The cells without their .nodeset lines, which would leak into a uic start or fight a power-up state."""
    path = os.path.join(env["dir"], "cells_bare.spice")
    if not os.path.isfile(path):
        with open(env["netlist"]) as source, open(path, "w") as copy:
            copy.write("".join(line for line in source if not line.lower().startswith(".nodeset")))
    return path


# the drawn core, which the netlist holds as a flat extraction where the configuration lists its layout
EXTRACTED_CELL = "gyrator"


# local loop decks of the stability bench, whose gain cell's output pair runs without self-heating: with it on,
# their operating point at tt found no solution (a NaN in the hbt thermal limiting function, then gmin and
# source stepping and a transient operating point failed, also from the converged state of the same deck without
# it). The quad under test and the diodes keep theirs
LOOP_DECKS = ("vi_loop.sp", "gin_loop.sp")
LOOP_COOL_DEVICES = ("gain_cell", ("xq5a", "xq5b", "xq5c", "xq5d", "xq6a", "xq6b", "xq6c", "xq6d"), "selft=0")


def with_device_setting(text, cell, devices, setting):
    """The netlist text with setting appended to each named device line of the subcircuit cell."""
    key = setting.split("=", 1)[0].lower()
    lines = text.split("\n")
    inside, found, cells = False, [], 0
    for index, line in enumerate(lines):
        words = line.lower().split()
        if words[:2] == [".subckt", cell.lower()]:
            inside, cells = True, cells + 1
        elif words[:1] == [".ends"]:
            inside = False
        elif inside and words and words[0] in devices:
            if any(word.split("=", 1)[0] == key for word in words[1:]):
                raise ValueError(f"{cell}.{words[0]} already sets {key}")
            lines[index] = line.rstrip() + " " + setting
            found.append(words[0])
    if cells != 1:
        raise ValueError(f"{cells} subcircuits {cell} in the netlist, one expected")
    if sorted(found) != sorted(devices):
        raise ValueError(f"{cell}: devices {sorted(set(devices) - set(found))} not found once")
    return "\n".join(lines)


def loop_netlist(env):
    path = os.path.join(env["dir"], "cells_loop.spice")
    if not os.path.isfile(path):
        with open(env["netlist"]) as handle:
            text = with_device_setting(handle.read(), *LOOP_COOL_DEVICES)
        with open(path, "w") as copy:
            copy.write(text)
    return path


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


def extracted_core_state(whole, env):
    """A power-up state of the filter with the schematic core, renamed onto the extracted core's flat nets."""
    paths = [path for path, _kind, _nets in netlist.devices(filter_text(env), {EXTRACTED_CELL})]
    with open(env["netlist"]) as handle:
        text = handle.read()
    renamed, left_out = startvalues.extracted_state(whole, paths, schematic_text(EXTRACTED_CELL), text, EXTRACTED_CELL)
    print(f"power-up state of the schematic core on the extraction: {len(renamed)} nodes, {left_out} left out",
          file=sys.stderr)
    return renamed


def powerup_state(name, params, env):
    """Node voltages at the end of a whole-filter power-up at the same code and range. Where the netlist holds the
    extracted core, the power-up runs on its schematic and the state is renamed onto the extraction: at slow
    the extraction's own power-up stopped on a thermal NaN in the output buffer, and its state failed to start
    an operating point in a mismatch sample at tt."""
    extracted = holds_extraction(env)
    bare = dict(env, netlist=schematic_core_netlist(env) if extracted else bare_netlist(env))
    text = deck("powerup.sp", {key: params[key] for key in ("code", "range_hi") if key in params}, bare)
    if POWERUP_RUN[0] not in text:
        raise ValueError("powerup.sp: no power-up run to shorten")
    text = text.replace(POWERUP_RUN[0], POWERUP_RUN[1])
    title, rest = text.split("\n", 1)
    workdir = os.path.join(env["dir"], name + "_powerup")
    os.makedirs(workdir, exist_ok=True)
    run.ngspice(f"{title}\n{POWERUP_OPTIONS}\n{rest}", workdir, "powerup_state")
    plot = rawfile.read_raw(os.path.join(workdir, "powerup_state.raw"))[0]
    whole = state.final_state(plot["vectors"])
    return extracted_core_state(whole, env) if extracted else whole


# decks that start the drawn core's extraction from its leaf cells' start values: the whole filter's, and the
# core alone between its loads, whose operating point at slow failed without them once the arrays were split
SEEDED_DECKS = ("filter_ac.sp", "filter_tran.sp", "function_logic.sp", "cm_loop.sp", "gyrator_loops.sp")


def core_names(whole):
    """Power-up state of the whole filter renamed for a deck that instantiates cavel_core as xdut."""
    renamed = {}
    for net, value in whole.items():
        if net.startswith("xdut.xcore."):
            renamed["xdut." + net[len("xdut.xcore."):]] = value
        elif net.startswith("xdut.") and "." not in net[len("xdut."):]:
            renamed[net[len("xdut."):]] = value
    return renamed


# decks of the whole filter whose operating point starts from a power-up state, and how their nets are named
POWERUP_DECKS = {"filter_ac.sp": dict, "filter_tran.sp": dict, "function_logic.sp": dict, "cm_loop.sp": core_names}


def simulate(name, template, params, env, control=None, stop=None, before=None, powerup_setting=None):
    """Run a bench deck. A whole-filter deck whose operating point fails or lands off the ladder level is run
    again from the state a power-up transient reaches, never from a solver aid that picks a state. The first
    power-up of a run and range is at its own code; once a run and range has one, its later whole-filter decks
    start from that state (a failed direct attempt costs tens of seconds each) and power up again only where
    the operating point then fails or lands off the ladder level. powerup_setting gives the code and range of the
    power-up where the deck takes them from elsewhere (the control logic)."""
    workdir = os.path.join(env["dir"], name)
    os.makedirs(workdir, exist_ok=True)
    if template in POWERUP_DECKS:
        env = dict(env, netlist=extracted_settings(env))
    if template in LOOP_DECKS:
        env = dict(env, netlist=loop_netlist(env))
    setting = params if powerup_setting is None else powerup_setting
    key = (env["dir"], setting.get("range_hi"))
    if template not in POWERUP_DECKS or key not in POWERUP_STATES:
        direct = dict(env, netlist=seeded_netlist(env)) if template in SEEDED_DECKS else env
        text = deck(template, params, direct, control, stop, before)
        title, rest = text.split("\n", 1)
        try:
            log = run.ngspice(f"{title}\n{SHUNT}\n{rest}", workdir, name)
        except RuntimeError as error:
            if template not in POWERUP_DECKS:
                raise
            print(f"{name}: operating point failed ({str(error).splitlines()[0]}); starting from a power-up",
                  file=sys.stderr)
        else:
            if operating_point_ok(name, log, template):
                return workdir, log
            print(f"{name}: operating point off the ladder level or balance; starting from a power-up", file=sys.stderr)

    rename = POWERUP_DECKS[template]
    starts = ([POWERUP_STATES[key]] if key in POWERUP_STATES else []) + [None]
    failure = None
    for start in starts:
        if start is None:
            start = POWERUP_STATES[key] = powerup_state(name, setting, env)
        text = deck(template, params, dict(env, netlist=bare_netlist(env)), control, stop, before)
        title, rest = text.split("\n", 1)
        try:
            log = run.ngspice("\n".join([title, SHUNT] + state.nodeset_lines(rename(start)) + [rest]), workdir, name)
        except RuntimeError as error:
            failure = error
            print(f"{name}: operating point failed from the power-up state", file=sys.stderr)
            continue
        if operating_point_ok(name, log, template):
            return workdir, log
        failure = RuntimeError(f"{name}: operating point off the ladder level or balance after a power-up start")
        print(f"{name}: operating point off the ladder level or balance from the power-up state", file=sys.stderr)
    raise failure


# power-up states of this run, by run folder and range
POWERUP_STATES = {}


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


def transient(name, params, env, stop="70n", control=None, before=None, template="filter_tran.sp", powerup_setting=None):
    workdir, log = simulate(name, template, params, env, control, stop, before, powerup_setting)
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

    code, fc, _ = search.nearest_code(cutoff_of, target_hz)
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
