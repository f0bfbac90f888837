"""Writes doc/datasheet.rst and its plots (doc/plots/*.png) from a sign-off run and the make targets' records.

    python3 doc/make_datasheet.py [--build build] [--curves build] [--run "words naming the sign-off run"]

Inputs, each required (a missing or garbled one stops the generator with an error):
- BUILD/signoff/cavel/spec/values.csv and the bench logs beside it (signoff run signoff/cavel.toml)
- BUILD/signoff/gyrator/report.json (signoff run signoff/gyrator.toml), for the core's area
- the curves of `make curves`: BUILD/signoff/cavel.sim.curve_*/spec/curve_*/*/*.csv
- the model's HD3 sweep of `make model_hd3`: BUILD/model_hd3/model_hd3.txt
- the locked limits (signoff/cavel.limits.toml), the project's rows (signoff/cavel.toml), signoff/pending
"""
import argparse
import csv
import glob
import json
import math
import os
import re
import subprocess
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CORNERS = ("tt", "slow", "fast")


def fail(message):
    raise SystemExit(f"make_datasheet: {message}")


def read_rows():
    """Every row of the locked limits and the project's own, in their order, with its limits."""
    rows = []
    for path, own in (("signoff/cavel.limits.toml", False), ("signoff/cavel.toml", True)):
        with open(os.path.join(ROOT, path), "rb") as handle:
            for spec in tomllib.load(handle).get("spec", []):
                rows.append(dict(spec, own=own))
    return rows


def read_values(path):
    """Row name -> list of (where, value, netlist) from the sign-off's values.csv."""
    if not os.path.isfile(path):
        fail(f"no values file {path}")
    values = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "netlist"} <= set(reader.fieldnames):
            fail(f"{path}: not a values file (header {reader.fieldnames})")
        for record in reader:
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                fail(f"{path}: garbled value in {record}")
            if not math.isfinite(value):
                fail(f"{path}: non-finite value in {record}")
            values.setdefault(record["row"], []).append((record["where"], value, record["netlist"]))
    if not values:
        fail(f"{path}: no values")
    return values


def margin(row, value):
    """Distance of a value inside its row's nearest limit (negative where the limit is missed)."""
    sides = []
    if "min" in row:
        sides.append(value - row["min"])
    if "max" in row:
        sides.append(row["max"] - value)
    if not sides:
        fail(f"row {row['name']} has no limit")
    return min(sides)


def worst(row, entries):
    """The entry (where, value, netlist) with the least margin to the row's limits; the first of equals."""
    if not entries:
        return None
    return min(entries, key=lambda entry: margin(row, entry[1]))


def read_pending(path):
    keys = {}
    with open(path) as handle:
        for line in handle:
            if line.strip() and not line.startswith("#"):
                key, _, reason = line.rstrip("\n").partition(" ")
                keys[key] = reason.strip()
    return keys


def bench_figure(spec_dir, bench, where, name):
    """A figure that a command bench printed (name = number) in its log, for figures that feed no row."""
    path = os.path.join(spec_dir, bench, where, "command.log")
    if not os.path.isfile(path):
        fail(f"no log {path}")
    found = re.findall(rf"^{re.escape(name)} = (\S+)$", open(path).read(), re.M)
    if len(found) != 1:
        fail(f"{path}: {len(found)} lines of {name}")
    value = float(found[0])
    if not math.isfinite(value):
        fail(f"{path}: {name} is not finite")
    return value


def read_curve(path):
    """(first-line note, header, columns as lists of floats) of a csv written by benches/curves.py."""
    if not os.path.isfile(path):
        fail(f"no curve {path}")
    with open(path) as handle:
        note = handle.readline().strip()
        if not note.startswith("# made by"):
            fail(f"{path}: no generator line")
        reader = csv.reader(handle)
        header = next(reader, None)
        rows = [[float(word) for word in record] for record in reader]
    if not header or not rows or any(len(record) != len(header) for record in rows):
        fail(f"{path}: garbled curve")
    return note, header, [list(column) for column in zip(*rows)]


def read_model_hd3(path):
    """(output mVpp, HD3 dBc) of the amplitude sweep in the model's HD3 record (benches/model_records.py)."""
    if not os.path.isfile(path):
        fail(f"no model record {path}: run make model_hd3")
    with open(path) as handle:
        header = handle.readline().split()
        if header != ["sweep", "tone_mhz", "set_mvpp", "output_mvpp", "hd3_dbc"]:
            fail(f"{path}: unknown header {header}")
        points = []
        for line in handle:
            words = line.split()
            if len(words) != 5:
                fail(f"{path}: garbled line {line!r}")
            if words[0] == "amplitude":
                try:
                    points.append((float(words[3]), float(words[4])))
                except ValueError:
                    fail(f"{path}: garbled line {line!r}")
    if len(points) < 2:
        fail(f"{path}: fewer than two amplitude points")
    return sorted(points)


def curve_paths(build, bench, mode):
    paths = sorted(glob.glob(os.path.join(build, "signoff", f"cavel.sim.{bench}", "spec", bench.split("_temp")[0]
                                          if bench.endswith("_temp") else bench, "*", f"{mode}.csv")))
    if not paths:
        fail(f"no curves of {bench}: run make curves")
    return paths


def label(path):
    return os.path.basename(os.path.dirname(path)).replace("_", " ")


def plots(build, plot_dir):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    os.makedirs(plot_dir, exist_ok=True)
    made = {}

    def save(fig, name):
        fig.text(0.01, 0.005, "made by doc/make_datasheet.py", fontsize=6, color="grey")
        fig.tight_layout()
        path = os.path.join(plot_dir, name + ".png")
        fig.savefig(path, dpi=80)
        plt.close(fig)
        made[name] = os.path.relpath(path, os.path.join(ROOT, "doc"))

    fig, ax = plt.subplots(figsize=(6, 3.6))
    for path in curve_paths(build, "curve_response", "response"):
        _, header, columns = read_curve(path)
        ax.semilogx([f / 1e6 for f in columns[0]], columns[1], label=f"{label(path)}, {header[1].split('_')[-1]}")
    ax.set(xlabel="frequency (MHz)", ylabel="gain (dB)", ylim=(-80, 5), xlim=(10, 1e4),
           title="response at the code nearest 1 GHz, high range")
    ax.grid(True, which="both", alpha=0.3)
    ax.legend(fontsize=7, title="corner, code", title_fontsize=7)
    save(fig, "response")

    fig, ax = plt.subplots(figsize=(6, 3.6))
    for bench in ("curve_tuning_temp", "curve_tuning"):
        for path in curve_paths(build, bench, "tuning"):
            _, _, columns = read_curve(path)
            line, = ax.semilogy(columns[0], columns[2], marker="o", ms=3, label=label(path))
            ax.semilogy(columns[0], columns[1], marker="s", ms=3, color=line.get_color(), ls="--")
    for edge in (125, 250, 500, 1000):
        ax.axhline(edge, color="grey", lw=0.6, ls=":")
    ax.set(xlabel="code", ylabel="-3 dB cutoff (MHz)", title="cutoff against code: high range solid, low range dashed")
    ax.grid(True, which="both", alpha=0.3)
    ax.legend(fontsize=6, ncol=2)
    save(fig, "tuning")

    fig, ax = plt.subplots(figsize=(6, 3.6))
    for path in curve_paths(build, "curve_hd3", "hd3"):
        _, _, columns = read_curve(path)
        ax.plot(columns[0], columns[1], "o", label=f"transistors (extracted core), {label(path)}")
    points = read_model_hd3(os.path.join(build, "model_hd3", "model_hd3.txt"))
    ax.plot([p[0] for p in points], [p[1] for p in points], "-", label="real-number model, tt parameters")
    ax.axhline(-40, color="grey", lw=0.6, ls=":")
    ax.set(xlabel="output (mVpp differential)", ylabel="HD3 (dBc)", title="HD3 at 100 MHz, code nearest 1 GHz")
    ax.grid(True, alpha=0.3)
    ax.legend(fontsize=7)
    save(fig, "hd3")

    fig, ax = plt.subplots(figsize=(6, 3.6))
    for path in curve_paths(build, "curve_noise", "noise"):
        _, _, columns = read_curve(path)
        ax.loglog([f / 1e6 for f in columns[0]], columns[1], label=label(path))
    ax.set(xlabel="frequency (MHz)", ylabel="output noise (nV/rtHz)", title="differential output noise density (.noise)")
    ax.grid(True, which="both", alpha=0.3)
    ax.legend(fontsize=7)
    save(fig, "noise")
    return made


def fmt(value):
    return f"{value:.4g}"


def cell_text(row, value):
    """Four digits, or as many more as a missed figure needs to show outside its limit."""
    text, digits = fmt(value), 4
    while margin(row, value) < 0 and margin(row, float(text)) >= 0 and digits < 12:
        digits += 1
        text = f"{value:.{digits}g}"
    return text


def table(header, body):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *body)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(cell).ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(str(cell).ljust(width) for cell, width in zip(record, widths)).rstrip() for record in body]
    return lines + [rule, ""]


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{fmt(row['min'])} to {fmt(row['max'])}{unit}"
    return (f">= {fmt(row['min'])}" if "min" in row else f"<= {fmt(row['max'])}") + unit


# conditions a row's figures hold under, where they are fewer than the corners' temperature ends or the row's
# name does not say what it measures
OWN_CONDITIONS = "each corner at its own supply and temperature only"
ROW_NOTES = {
    "linearity": OWN_CONDITIONS + "; fast at 3.0 V, -40 C is linearity_fast_cold_low_supply",
    "linearity_stretch": OWN_CONDITIONS,
    "dynamic_range": OWN_CONDITIONS,
    "dynamic_range_stretch": OWN_CONDITIONS,
    "dynamic_range_vce": OWN_CONDITIONS,
    "output_noise": OWN_CONDITIONS + "; the noise is higher, and the dynamic range lower, at 85 C",
    "startup_time": "the reference currents, from the end of a 100 ns supply ramp to within 2 % of final; "
                    "the output common mode settles later",
}


def note(row):
    return ROW_NOTES.get(row["name"], "")


# what a figure comes from where signoff's netlist column does not say it: the model's row compares the model
# with the transistors, and the logic and flow rows run at no transistor corner
SOURCES = (("model_", "model against "), ("logic_", "RTL in Icarus"), ("flow_", "RTL through the flow"))


def drawn_benches(config):
    """Names of the benches that list a drawn cell (one with a layout key), from a benches configuration."""
    drawn = {cell["name"] for cell in config.get("cell", []) if "layout" in cell}
    benches = set()
    for bench in config.get("bench", []):
        cells = bench.get("cell", [])
        cells = [cells] if isinstance(cells, str) else cells
        if drawn & set(cells):
            benches.add(bench["name"])
    return benches


def read_drawn_benches():
    with open(os.path.join(ROOT, "benches", "cavel.benches.toml"), "rb") as handle:
        return drawn_benches(tomllib.load(handle))


def source(row, netlists, drawn=frozenset()):
    """schematic, layout, model or RTL; a schematic figure of a bench that lists the drawn core is the
    extracted core's (signoff's netlist column reads schematic while other blocks of the bench are schematics)."""
    name = row["name"]
    bench = row.get("figure", "").split(".", 1)[0]
    transistors = "extracted core" if bench in drawn else (", ".join(sorted(set(netlists))) or "-")
    for prefix, words in SOURCES:
        if name.startswith(prefix):
            return words + (transistors if words.endswith("against ") else "")
    return transistors


def rows_table(rows, values, pending, drawn=frozenset()):
    body = []
    for row in rows:
        entries = values.get(row["name"], [])
        chosen = worst(row, entries)
        key = f"cavel:spec:{row['name']}"
        if chosen is None:
            state = "no figure" + (" (pending)" if key in pending else "")
            body.append([row["name"], limit_text(row), "-", "-", "-", state, note(row)])
            continue
        where, value, _ = chosen
        netlist = source(row, [entry[2] for entry in entries], drawn)
        state = "met" if margin(row, value) >= 0 else "missed"
        if row.get("stretch"):
            state += " (stretch)"
        if key in pending:
            state += " (pending)"
        body.append([row["name"], limit_text(row), cell_text(row, value), where, netlist, state, note(row)])
    return table(["row", "limit", "worst figure", "where", "netlist", "state", "conditions"], body)


def corner_of(where):
    """The sign-off corner of a values.csv place such as tt, slow_temp_85_vdd_3.6 or tt_sample_3."""
    corner = re.split(r"[ _]", where, 1)[0]
    if corner not in CORNERS:
        fail(f"unknown corner in {where}")
    return corner


def results_markdown(rows, values, pending, drawn=frozenset()):
    """The README's results table: each row's worst figure at each corner (over temperatures and samples)."""
    lines = ["| Row | Limit | tt | slow | fast | Netlist | State | Conditions |", "|---|---|---|---|---|---|---|---|"]
    for row in rows:
        entries = values.get(row["name"], [])
        cells = []
        for corner in CORNERS:
            chosen = worst(row, [entry for entry in entries if corner_of(entry[0]) == corner])
            cells.append("" if chosen is None else cell_text(row, chosen[1]))
        overall = worst(row, entries)
        key = f"cavel:spec:{row['name']}"
        if overall is None:
            state = "no figure"
        else:
            state = "met" if margin(row, overall[1]) >= 0 else "missed"
        if row.get("stretch"):
            state += ", stretch"
        if key in pending:
            state += ", pending"
        lines.append(f"| {row['name']} | {limit_text(row)} | " + " | ".join(cells) +
                     f" | {source(row, [entry[2] for entry in entries], drawn)} | {state} | {note(row)} |")
    return lines


README_BEGIN = "<!-- results: made by doc/make_datasheet.py from the sign-off run named above it -->"
README_END = "<!-- end of results -->"


def update_readme(lines, run):
    path = os.path.join(ROOT, "README.md")
    text = open(path).read()
    if text.count(README_BEGIN) != 1 or text.count(README_END) != 1:
        fail("README.md has no single results block to replace")
    head, rest = text.split(README_BEGIN)
    _, tail = rest.split(README_END)
    block = [README_BEGIN, "", f"Run: {run}. Worst figure at each corner over its temperatures and samples.", ""]
    with open(path, "w") as handle:
        handle.write(head + "\n".join(block + lines + ["", README_END]) + tail)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--build", default=os.path.join(ROOT, "build"))
    parser.add_argument("--run", help="words naming the sign-off run that made values.csv")
    parser.add_argument("--curves", help="build folder of make curves and make model_hd3 (default: --build)")
    parser.add_argument("--curves-run", help="words naming the run of make curves and make model_hd3")
    parser.add_argument("--readme-only", action="store_true", help="update the README's results table only")
    args = parser.parse_args()
    build = os.path.abspath(args.build)
    spec_dir = os.path.join(build, "signoff", "cavel", "spec")
    values = read_values(os.path.join(spec_dir, "values.csv"))
    rows = read_rows()
    pending = read_pending(os.path.join(ROOT, "signoff", "pending"))
    drawn = read_drawn_benches()
    run = args.run or ("signoff run at commit " + subprocess.run(["git", "-C", ROOT, "rev-parse", "--short", "HEAD"],
                                                                  capture_output=True, text=True).stdout.strip())
    errors = [(corner, temp, bench_figure(spec_dir, "tuning", f"{corner}_temp_{temp}", "reset_error_pct"))
              for corner in CORNERS for temp in (-40, 85)]
    error_line = ("", "Cutoff error before tuning (reset code 42, high range, against 1 GHz; tuning bench): " +
                  ", ".join(f"{corner} {temp} C {error:+.1f} %" for corner, temp, error in errors) + ".")
    if args.readme_only:
        update_readme(results_markdown(rows, values, pending, drawn) + list(error_line), run)
        print("make_datasheet: updated the results table in README.md")
        return
    report_path = os.path.join(build, "signoff", "gyrator", "report.json")
    if not os.path.isfile(report_path):
        fail(f"no gyrator report {report_path}")
    gyrator = json.load(open(report_path))
    area = [figure for figure in gyrator.get("figures", {}).items() if figure[0].endswith("area_um2")] \
        if isinstance(gyrator.get("figures"), dict) else []
    if len(area) != 1:
        fail(f"{report_path}: no single area figure")
    if not args.curves_run:
        fail("--curves-run must name the run of make curves")
    curves_run = args.curves_run
    made = plots(os.path.abspath(args.curves or build), os.path.join(ROOT, "doc", "plots"))
    power = values.get("power")
    if not power:
        fail("values.csv has no power row")

    out = ["Cavel datasheet", "===============", "",
           ".. This file is generated by doc/make_datasheet.py (make datasheet); edit the generator, not this file.", "",
           "Cavel is a fifth-order elliptic gm-C low-pass filter on IHP SG13G2, built from Voorman transconductors "
           "and tuned by a six-bit code in two ranges (125 to 250 MHz and 500 MHz to 1 GHz).", "",
           f"Every figure below comes from the sign-off run named here: {run}. The netlist column says whether a "
           "figure comes from the schematic, the extracted core or the model. The curves come from `make curves` "
           "(transistors, extracted core) and `make model_hd3` (the real-number model), run as follows: "
           f"{curves_run}; each plot says which.", "",
           "Ports", "-----", ""]
    out += table(["port", "direction", "domain", "description"], [
        ["inp, inn", "input", "vcc", "differential signal from a 100 ohm source, common mode vcc - 0.3 V +- 0.1 V"],
        ["outp, outn", "output", "vcc", "differential signal into the sampler, common mode 0.25 V +- 0.04 V"],
        ["code[5:0]", "input", "vddd", "static binary cutoff code; 63 gives the highest cutoff"],
        ["range_hi", "input", "vddd", "1 selects 500 MHz to 1 GHz, 0 selects 125 to 250 MHz"],
        ["vcc", "supply", "", "3.0 to 3.6 V"],
        ["vddd", "supply", "", "1.2 V +- 10 %, logic supply of the code pins and bank switches"],
        ["gnd", "ground", "", ""]])
    out += ["Operating conditions: vcc 3.0 to 3.6 V, vddd 1.08 to 1.32 V, -40 to 85 C. Sign-off corners: tt "
            "(3.3 V, 27 C), slow (ss, wcs passives and HBT, 3.0 V, -40 C) and fast (ff, bcs, 3.6 V, 85 C).", "",
            "Rows", "----", "",
            "Each row of the specification and each of the project's own rows, with its worst figure over the corners, "
            "temperatures and samples that the sign-off ran. A row marked pending stands in signoff/pending with "
            "its reason.", ""]
    out += rows_table(rows, values, pending, drawn)
    out += ["Cutoff error before tuning", "--------------------------", "",
            "Cutoff at the reset code (42, high range) against 1 GHz at both temperature ends, tuning bench, "
            "extracted core.", ""]
    out += table(["corner", "temperature (C)", "error (%)"], [[corner, temp, fmt(error)] for corner, temp, error in errors])
    out += ["Power and area", "--------------", "",
            f"Power (both supplies, code 63, high range, tt): {fmt(power[0][1])} mW, from the power row.", "",
            f"Area of the drawn gyrator core: {area[0][1]:.0f} um2 (signoff run signoff/gyrator.toml, {area[0][0]}).",
            "", "Curves", "------", ""]
    for name, words in (("response", "Response at the code nearest 1 GHz at each corner, transistors."),
                        ("tuning", "Cutoff against code in both ranges, each corner at both temperature ends and tt at 27 C."),
                        ("hd3", "HD3 against output amplitude: transistor points and the model's sweep."),
                        ("noise", "Output noise density at tt, .noise of the transistors.")):
        out += [words, "", f".. image:: {made[name]}", ""]
    out += ["The drawn gyrator core (made by layout/gyrator.py):", "", ".. image:: gyrator_layout.png", ""]
    with open(os.path.join(ROOT, "doc", "datasheet.rst"), "w") as handle:
        handle.write("\n".join(out))
    update_readme(results_markdown(rows, values, pending, drawn) + list(error_line), run)
    print("make_datasheet: wrote doc/datasheet.rst and", len(made), "plots")


if __name__ == "__main__":
    main()
