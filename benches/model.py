import math
import os
import subprocess
import sys

from cavel_bench import (RESET_CODE, ROOT, deck, electrothermal_run, environment, extracted_settings, figure,
                         response, seeded_netlist)
from cavel_meas import acmeas, modelmeas, rawfile, run

# ladder nets of cavel_core and the model's node numbers
NODES = {"v1p": ("n1", "p"), "v1n": ("n1", "n"), "i2p": ("n2", "p"), "i2n": ("n2", "n"), "v3p": ("n3", "p"),
         "v3n": ("n3", "n"), "i4p": ("n4", "p"), "i4n": ("n4", "n"), "v5p": ("n5", "p"), "v5n": ("n5", "n")}

CELL_FIGURES = ("gm_s", "gm_1g_s", "gi_s", "go_s", "go_1g_s", "go_in_s", "gterm_s", "go_sense_s", "go_return_s",
                "cin_f", "cout_f", "cgin_f", "cterm_f", "csense_f", "creturn_f", "cbuf_f", "cgyr_a_f", "cgyr_b_f", "cgyr_i_f",
                "cgyr_ab_f")

# capacitances are read at 1 GHz, near the cutoff of the high range
CAP_HZ = 1e9

# the high range's top setting, where the ladder must hold its prototype's ratios
TARGET_HZ = 1e9

# model step response: 1 mV keeps the cubic term below 1e-6 of the linear one
STEP_V = 1e-3
STOP_PS = 150000.0
SAMPLE_PS = 10.0


def cells(env, workdir):
    """Cell gm, conductances and capacitances a side at the reset code, and the DC transfer of a plain cell."""
    # the drawn core's extraction starts from its leaf cells' start values, as in the filter benches
    extracted = dict(env, netlist=extracted_settings(env))
    text = deck("model_cells.sp", {"code": RESET_CODE, "range_hi": 1}, dict(extracted, netlist=seeded_netlist(extracted)))
    log = electrothermal_run(text, workdir, "model_cells", (env["dir"], "model_cells.sp"), measures=CELL_FIGURES)
    values = run.figure_lines(log)
    voltage, current = rawfile.read_wrdata(os.path.join(workdir, "model_dc.txt"), 1)
    gain, a3 = modelmeas.cubic_fit(voltage, current[:, 0])
    return {name: values[name] for name in CELL_FIGURES}, gain, a3


def passive_deck(env, capacitors):
    """Every ladder capacitor of one side, five copies a bank state, each copy driven at one node."""
    lines = ["Ladder capacitors of one side: admittance matrix with the banks off and on",
             f".include {env['header']}", f".include {env['netlist']}", "vddd vddd 0 {vddd}", ""]
    names = []
    for state, level in (("off", "0"), ("on", "{vddd}")):
        lines.append(f"vbank_{state} bank_{state} 0 {level}")
        for drive in range(1, 6):
            for node in range(1, 6):
                ac = " ac 1" if node == drive else ""
                lines.append(f"v{state}{drive}{node} {state}{drive}_{node} 0 dc {{vdd-0.8}}{ac}")
            for index, (kind, nets, parameters) in enumerate(capacitors):
                renamed = []
                for net in nets:
                    if net in ("gnd", "0"):
                        renamed.append("0")
                    elif net == "bank":
                        renamed.append(f"bank_{state}")
                    else:
                        renamed.append(f"{state}{drive}_{net[1:]}")
                lines.append(f"xc{index}_{state}{drive} {' '.join(renamed)} {kind} {parameters}")
            for node in range(1, 6):
                names.append((state, drive, node))
    lines += ["", ".control", "set num_threads=1", "op", f"ac lin 1 {CAP_HZ:g} {CAP_HZ:g}"]
    for state, drive, node in names:
        name = f"y_{state}_{drive}_{node}"
        lines.append(f"let {name} = imag(-i(v{state}{drive}{node}))")
        lines.append(f'echo "{name} = $&{name}"')
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", [f"y_{state}_{drive}_{node}" for state, drive, node in names]


def passive(env, workdir):
    """Grounded and floating capacitance a side of each ladder node, banks off and on, at the run's corner."""
    with open(os.path.join(ROOT, "spice", "cavel_core.sp")) as handle:
        found = modelmeas.subckt_capacitors(handle.read(), "cavel_core")
    capacitors = modelmeas.side_capacitors(found, NODES)
    text, names = passive_deck(env, capacitors)
    log = run.ngspice(text, workdir, "model_passive", measures=names)
    values = run.figure_lines(log)
    omega = 2 * math.pi * CAP_HZ
    result = {}
    for state in ("off", "on"):
        matrix = [[values[f"y_{state}_{drive}_{node}"] * 1j for drive in range(1, 6)] for node in range(1, 6)]
        result[state] = modelmeas.capacitance_matrix(matrix, omega)
    return result


def parameters(cell, a3, caps):
    grounded, floating = caps["off"]
    grounded_on, floating_on = caps["on"]
    c_gin, c_term, c_buffer = cell["cgin_f"], cell["cterm_f"], cell["cbuf_f"]

    # each node: its capacitors and off banks, then every cell on it; the gyrators' ports as the filter holds
    # them (the drawn core's extraction with its wiring), the plain cells and buffers as schematics
    port_a, port_b, port_i = cell["cgyr_a_f"], cell["cgyr_b_f"], cell["cgyr_i_f"]
    nodes = [
        grounded[0] + c_gin + c_term + port_a,                 # gin, gt1, gyrator a
        grounded[1] + port_i,                                  # gyrator a's internal node
        grounded[2] + port_b + port_a,                         # gyrators a and b
        grounded[3] + port_i,                                  # gyrator b's internal node
        grounded[4] + port_b + c_term + c_buffer,              # gyrator b, gt5, output buffer
    ]
    banks = [grounded_on[index] - grounded[index] for index in range(5)]
    values = {
        "GM": cell["gm_s"], "GO": cell["go_s"], "GO_IN": cell["go_in_s"], "GO_SENSE": cell["go_sense_s"], "GO_RETURN": cell["go_return_s"],
        "GI": cell["gi_s"], "A3": a3, "A3_IN": a3,
        "C1": nodes[0], "C2": nodes[1], "C3": nodes[2], "C4": nodes[3], "C5": nodes[4],
        "CF2": floating[0][2] + cell["cgyr_ab_f"], "CF4": floating[2][4] + cell["cgyr_ab_f"],
        "CB1": banks[0], "CB2": banks[1], "CB3": banks[2], "CB4": banks[3], "CB5": banks[4],
        "CBF2": floating_on[0][2] - floating[0][2], "CBF4": floating_on[2][4] - floating[2][4],
    }
    for name, value in values.items():
        if not math.isfinite(value):
            raise ValueError(f"model parameter {name} is {value}")
    return values


def model_cutoff(values, workdir, range_hi):
    """Cutoff of the model at the reset code from its response to a small input step, and its gain at 10 MHz."""
    with open(os.path.join(workdir, "model_params.svh"), "w") as handle:
        items = [f"    .{name}({value:.9e})" for name, value in values.items()]
        items.append(f"    .CODE_REF({RESET_CODE})")
        handle.write(",\n".join(items) + "\n")
    top = "model_step_tb"
    command = ["iverilog", "-g2012", "-o", "model_step.vvp", "-I", workdir,
               f"-P{top}.CODE={RESET_CODE}", f"-P{top}.RANGE_HI={range_hi}", f"-P{top}.STEP_V={STEP_V}",
               f"-P{top}.STOP_PS={STOP_PS}", f"-P{top}.SAMPLE_PS={SAMPLE_PS}",
               os.path.join(ROOT, "model", "cavel.sv"), os.path.join(ROOT, "benches", "model_step_tb.sv")]
    for step in (command, ["vvp", "-n", "model_step.vvp"]):
        result = subprocess.run(step, cwd=workdir, capture_output=True, text=True)
        with open(os.path.join(workdir, "model_icarus.log"), "a") as log:
            log.write(" ".join(step) + "\n" + result.stdout + result.stderr)
        if result.returncode != 0 or "error" in (result.stdout + result.stderr).lower():
            raise RuntimeError(f"{step[0]} failed, see {workdir}/model_icarus.log")
    time, columns = rawfile.read_wrdata(os.path.join(workdir, "model_step.txt"), 2)
    gain = modelmeas.step_response(time, columns[:, 0], columns[:, 1], [10e6])[0]
    return modelmeas.step_cutoff(time, columns[:, 0], columns[:, 1]), 20 * math.log10(abs(gain))


def main():
    env = environment()
    workdir = os.path.join(env["dir"], "model")
    for folder in ("high", "low"):
        os.makedirs(os.path.join(workdir, folder), exist_ok=True)

    cell, gain, a3 = cells(env, workdir)
    caps = passive(env, workdir)
    values = parameters(cell, a3, caps)
    fc_model, gain_model = model_cutoff(values, os.path.join(workdir, "high"), 1)
    frequency, transistor = response(RESET_CODE, 1, env)
    fc_transistor = acmeas.cutoff_hz(frequency, transistor)

    # the low range is printed beside the row, which judges the high range
    fc_low_model, _ = model_cutoff(values, os.path.join(workdir, "low"), 0)
    fc_low_transistor = acmeas.cutoff_hz(*response(RESET_CODE, 0, env))

    figure("code", RESET_CODE)
    figure("gm_us", values["GM"] * 1e6)
    figure("gm_1g_us", cell["gm_1g_s"] * 1e6)
    figure("gm_dc_us", gain * 1e6)
    figure("go_us", values["GO"] * 1e6)
    figure("go_in_us", values["GO_IN"] * 1e6)
    figure("go_sense_us", values["GO_SENSE"] * 1e6)
    figure("go_return_us", values["GO_RETURN"] * 1e6)
    figure("gi_us", values["GI"] * 1e6)
    figure("gterm_us", cell["gterm_s"] * 1e6)
    figure("a3_per_v2", a3)
    for name in ("C1", "C2", "C3", "C4", "C5", "CF2", "CF4", "CB1", "CB2", "CB3", "CB4", "CB5", "CBF2", "CBF4"):
        figure(name.lower() + "_ff", values[name] * 1e15)
    for name in ("cin_f", "cout_f", "cgin_f", "cterm_f", "csense_f", "creturn_f", "cbuf_f", "cgyr_a_f", "cgyr_b_f", "cgyr_i_f",
                 "cgyr_ab_f"):
        figure(name[:-2] + "_ff", cell[name] * 1e15)
    figure("cutoff_model_mhz", fc_model / 1e6)
    figure("cutoff_transistor_mhz", fc_transistor / 1e6)
    figure("gain_model_db", gain_model)
    figure("gain_transistor_db", acmeas.gain_db_at(frequency, transistor, 10e6))
    figure("cutoff_low_model_mhz", fc_low_model / 1e6)
    figure("cutoff_low_transistor_mhz", fc_low_transistor / 1e6)
    figure("cutoff_low_error_pct", abs(100 * (fc_low_model / fc_low_transistor - 1)))
    figure("cutoff_error_pct", abs(100 * (fc_model / fc_transistor - 1)))

    # every node's total a side against its prototype share at the gm of the 1 GHz setting, which the
    # cutoff at the reset code gives because the cutoff follows gm
    gm_1ghz = values["GM"] * TARGET_HZ / fc_transistor
    shares = modelmeas.ladder_shares(gm_1ghz, TARGET_HZ)
    deviation, worst = modelmeas.share_deviation({name: values[name] for name in shares}, shares)
    figure("gm_1ghz_us", gm_1ghz * 1e6)
    for name in shares:
        figure(name.lower() + "_share_ff", shares[name] * 1e15)
        figure(name.lower() + "_share_pct", deviation[name])
    figure("share_deviation_max_pct", abs(deviation[worst]))

    # the low range: each node with its bank on over its high-range total, four by design
    for node, bank in (("C1", "CB1"), ("C2", "CB2"), ("C3", "CB3"), ("C4", "CB4"), ("C5", "CB5"), ("CF2", "CBF2"),
                       ("CF4", "CBF4")):
        figure(node.lower() + "_low_ratio", (values[node] + values[bank]) / values[node])


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
