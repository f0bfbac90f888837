import math
import re

from cavel_bench import deck, electrothermal_run, environment, figure, inventory
from cavel_meas import run, thermal

env = environment()

# cell figures at the reset code and the gyrator cells' phase at codes 35, 42 and 47
template = "voorman_cell.sp"
log = electrothermal_run(deck(template, {}, env), env["dir"], "voorman_cell", (env["dir"], template))
values = run.figure_lines(log)
for line in log.splitlines():
    if run.FIGURE.match(line):
        print(line.strip())

# thermal fraction of each cell: its dc transconductance from two electrothermal states at +-10 mV differential,
# against the isothermal (ac) transconductance at the same temperatures. The difference of the two states is
# a small part of a kelvin, so they settle to 1e-5 K
STEP_V = 0.01
TOLERANCE_K = 1e-5
CELLS = {"plain": (("vap", "van"), "(i(vopp)-i(vopn))/2"),
         "sense": (("vsp", "vsn"), "(i(vosp)-i(vosn))/2"),
         "return": (("vrp", "vrn"), "(i(vo1p)-i(vo1n))/4")}
level = env["vdd"] - 0.8
control = [".control", "set num_threads=1"]
for sign, label in ((1, "plus"), (-1, "minus")):
    for (positive, negative), _ in CELLS.values():
        control += [f"alter {positive} dc = {level + sign * STEP_V / 2:.9g}",
                    f"alter {negative} dc = {level - sign * STEP_V / 2:.9g}"]
    control.append("op")
    for cell, (_, current) in CELLS.items():
        control += [f"let {cell}_dc_{label} = {current}", f'echo "{cell}_dc_{label} = $&{cell}_dc_{label}"']
    control.append("ac lin 1 1e3 1e3")
    for cell, (_, current) in CELLS.items():
        control += [f"let {cell}_ac_{label} = real({current})", f'echo "{cell}_ac_{label} = $&{cell}_ac_{label}"']
control.append(".endc")
text = deck(template, {}, env)
text = re.sub(r"^\.control$.*?^\.endc$", lambda _: "\n".join(control), text, count=1, flags=re.M | re.S)
state_log = electrothermal_run(text, env["dir"], "voorman_thermal", (env["dir"], template), final_op=True,
                               tolerance=TOLERANCE_K)
states = run.figure_lines(state_log)

# the thermal term above its corner: gm (1 - t / (1 + j f / f_th)) leads by t f_th / f. The corner is the
# highest of the cell's devices (rth cth moves as nx^0.05)
devices = inventory(text, env["dir"], "voorman_thermal", (env["dir"], template))
corner_hz = max(thermal.thermal_corner_hz(nx) for _, nx in devices)
figure("thermal_corner_mhz", corner_hz / 1e6)
lead_deg = {}
for cell in CELLS:
    dc = (states[f"{cell}_dc_plus"] - states[f"{cell}_dc_minus"]) / (2 * STEP_V)
    isothermal = (states[f"{cell}_ac_plus"] + states[f"{cell}_ac_minus"]) / 2
    if not isothermal > 0:
        raise SystemExit(f"voorman_cell: the {cell} cell's isothermal transconductance is {isothermal:g}")
    fraction = 1 - dc / isothermal
    lead_deg[cell] = math.degrees(fraction * corner_hz / 1e9)
    figure(f"{cell}_thermal_fraction", fraction)
    figure(f"{cell}_thermal_lead_1g_deg", lead_deg[cell])

# worst lead and worst lag of the sense and return cells over the three codes, with their thermal term
phases = []
for code in ("1g", "c35", "c47"):
    for cell in ("sense", "return"):
        phases.append(values[f"{cell}_excess_{code}_deg"] + lead_deg[cell])
figure("gyrator_phase_max_deg", max(phases))
figure("gyrator_phase_min_deg", min(phases))
