import re

from cavel_meas.netlist import _logical_lines, _split_parameters, _tokens

MAX_DEPTH = 64

NODESET = re.compile(r"^v\(([^()\s]+)\)=(\S+)$")


def _definitions(text):
    """Subcircuits of a schematic text: ports, parameter defaults, instances and .nodeset entries."""
    definitions = {}
    current = None
    for number, line in _logical_lines(text, False):
        tokens = _tokens(line, number)
        word = tokens[0]
        if word == ".subckt":
            fields = _split_parameters(tokens[1:])
            if not fields:
                raise ValueError(f"line {number}: .subckt without a name")
            if current is not None:
                raise ValueError(f"line {number}: nested .subckt in {current['name']!r}")
            params = dict(token.split("=", 1) for token in tokens[1 + len(fields):] if "=" in token)
            current = {"name": fields[0], "ports": fields[1:], "params": params, "instances": [], "nodesets": []}
        elif word == ".ends":
            if current is None:
                raise ValueError(f"line {number}: .ends without .subckt")
            if current["name"] in definitions:
                raise ValueError(f"line {number}: subcircuit {current['name']!r} is defined twice")
            definitions[current["name"]] = current
            current = None
        elif current is None:
            continue
        elif word.startswith("x"):
            fields = _split_parameters(tokens)
            if len(fields) < 3:
                raise ValueError(f"line {number}: instance {word!r} has no nets")
            params = dict(token.split("=", 1) for token in tokens[len(fields):] if "=" in token)
            current["instances"].append((word, fields[1:-1], fields[-1], params))
        elif word == ".nodeset":
            for token in tokens[1:]:
                match = NODESET.match(token)
                if not match:
                    raise ValueError(f"line {number}: garbled .nodeset entry {token!r}")
                current["nodesets"].append((match.group(1), match.group(2)))
    if current is not None:
        raise ValueError(f"subcircuit {current['name']!r} has no .ends")
    return definitions


def _substitute(expression, params):
    """Expression with the subcircuit's own parameters written in as values; globals such as vdd stay."""
    for name, value in params.items():
        value = value[1:-1] if value.startswith("{") and value.endswith("}") else value
        expression = re.sub(rf"(?<![\w.]){re.escape(name)}(?!\w)", f"({value})", expression)
    return expression


def _flatten(schematic_text, cell, extra=None, names=False):
    """Kit devices and .nodeset entries of a cell's hierarchy, named as a flat extraction names them.
    With names, each kit device also carries its flat name (x1/xq1 becomes x1_xq1)."""
    definitions = _definitions(schematic_text)
    cell = cell.lower()
    if cell not in definitions:
        raise ValueError(f"no subcircuit {cell!r} in the schematic")
    for name, entries in (extra or {}).items():
        if name.lower() not in definitions:
            raise ValueError(f"start values for {name!r}, which is not in the schematic")
        definitions[name.lower()]["nodesets"].extend((node.lower(), str(value)) for node, value in entries)
    nets, devices, kits = [], [], []

    def expand(name, prefix, outer, params, depth):
        if depth > MAX_DEPTH:
            raise ValueError(f"subcircuits nest deeper than {MAX_DEPTH} levels at {prefix!r}")
        definition = definitions[name]

        def flat(net):
            if net in outer:
                return outer[net]
            if net == "0":
                return "gnd"
            return f"{prefix}_{net}" if prefix else net

        kit = {}
        for instance, instance_nets, kind, instance_params in definition["instances"]:
            flat_nets = [flat(net) for net in instance_nets]
            if kind not in definitions:
                kit[instance] = (kind, flat_nets)
                if names:
                    kits.append((f"{prefix}_{instance}" if prefix else instance, kind, tuple(flat_nets)))
                else:
                    kits.append((kind, tuple(flat_nets), {key: _substitute(value, params)
                                                          for key, value in instance_params.items()}))
                continue
            child = definitions[kind]
            if len(child["ports"]) != len(instance_nets):
                raise ValueError(f"{prefix or cell}: {instance} gives {len(instance_nets)} nets to {kind!r}, "
                                 f"which has {len(child['ports'])} ports")
            child_params = dict(child["params"])
            for key, value in instance_params.items():
                if key not in child_params:
                    raise ValueError(f"{prefix or cell}: {instance} sets {key!r}, which {kind!r} does not have")
                child_params[key] = _substitute(value, params)
            path = f"{prefix}_{instance}" if prefix else instance
            expand(kind, path, dict(zip(child["ports"], flat_nets)), child_params, depth + 1)

        for node, value in definition["nodesets"]:
            value = _substitute(value, params)
            if "." in node:
                device, inner = node.split(".", 1)
                if device not in kit:
                    raise ValueError(f"{prefix or cell}: .nodeset on {node!r}, but {device!r} is no kit device here")
                kind, flat_nets = kit[device]
                devices.append((kind, tuple(flat_nets), inner, value))
            else:
                nets.append((flat(node), value))

    expand(cell, "", {port: port for port in definitions[cell]["ports"]}, dict(definitions[cell]["params"]), 0)
    return nets, devices, kits


def schematic_start_values(schematic_text, cell, extra=None):
    """Every .nodeset of a cell's hierarchy, named as a flat extraction names it (x1/n becomes x1_n).

    Returns (nets, devices): nets lists (flat net, value) and devices lists (model, flat terminal nets,
    inner node, value) for entries on a device's inner node such as an HBT's thermal node (v(xq1.t)).
    A value keeps its braces, with the cell's own parameters written in. extra adds entries to
    subcircuits as if they were .nodeset lines of their own, as {subcircuit: [(node, value), ...]}.
    """
    nets, devices, _ = _flatten(schematic_text, cell, extra)
    return nets, devices


def _matching(extracted, kind, flat_nets, terminals):
    matches = [name for name, model, pins in extracted["instances"]
               if model == kind and pins[:terminals] == tuple(flat_nets[:terminals])]
    if not matches:
        raise ValueError(f"no extracted {kind} on {' '.join(flat_nets[:terminals])}")
    return matches


def extracted_cell(netlist_text, cell):
    """Ports, nets and kit instances of a flat extracted subcircuit in a netlist text."""
    cell = cell.lower()
    found = None
    for number, line in _logical_lines(netlist_text, False):
        tokens = _tokens(line, number)
        word = tokens[0]
        if word == ".subckt":
            fields = _split_parameters(tokens[1:])
            if fields and fields[0] == cell:
                if found is not None:
                    raise ValueError(f"subcircuit {cell!r} is defined twice")
                found = {"ports": fields[1:], "nets": set(fields[1:]), "instances": [], "open": True}
        elif found is None or not found["open"]:
            continue
        elif word == ".ends":
            found["open"] = False
        elif word.startswith("x"):
            fields = _split_parameters(tokens)
            if len(fields) < 3:
                raise ValueError(f"line {number}: instance {word!r} has no nets")
            found["instances"].append((word, fields[-1], tuple(fields[1:-1])))
            found["nets"].update(fields[1:-1])
        elif word[0] in "rcl" and len(tokens) >= 3:
            found["nets"].update(tokens[1:3])
        elif word.startswith("."):
            raise ValueError(f"line {number}: {word} inside the extracted {cell!r}")
    if found is None:
        raise ValueError(f"no subcircuit {cell!r} in the netlist")
    if found["open"]:
        raise ValueError(f"subcircuit {cell!r} has no .ends")
    return found


def extracted_start_values(schematic_text, netlist_text, cell, extra=None, terminals=3):
    """.nodeset lines for a flat extraction of cell, from the .nodeset lines of its schematic hierarchy.

    A net takes the value that the schematic gives the same net. A device's inner node (a thermal node)
    goes to every extracted device of the same model on the same first terminals (collector, base and
    emitter of an HBT), so devices that the extraction merged or split keep their start values. A net or
    device that the extraction lacks, and two different values for one node, fail.
    """
    nets, devices = schematic_start_values(schematic_text, cell, extra)
    extracted = extracted_cell(netlist_text, cell)
    values = {}

    def put(node, value):
        if values.get(node, value) != value:
            raise ValueError(f"{node}: start values {values[node]} and {value} disagree")
        values[node] = value

    for net, value in nets:
        if net not in extracted["nets"]:
            raise ValueError(f"net {net} of the schematic is not in the extracted {cell}")
        put(net, value)
    for kind, flat_nets, inner, value in devices:
        for name in _matching(extracted, kind, flat_nets, terminals):
            put(f"{name}.{inner}", value)
    if not values:
        raise ValueError(f"the schematic of {cell} gives no start values")
    return [f".nodeset v({node})={value}" for node, value in sorted(values.items())]


def with_start_values(netlist_text, cell, lines):
    """The netlist with lines added at the end of the subcircuit cell."""
    pattern = re.compile(rf"^(\.ends[ \t]+{re.escape(cell)}[ \t]*)$", re.M | re.I)
    if len(pattern.findall(netlist_text)) != 1:
        raise ValueError(f"no single '.ends {cell}' line in the netlist")
    return pattern.sub(lambda match: "\n".join(lines) + "\n" + match.group(1), netlist_text, count=1)


def extracted_state(node_state, paths, schematic_text, netlist_text, cell, terminals=3):
    """A node state of a circuit that holds the schematic of cell at each of paths, renamed for the same
    circuit with the flat extraction of cell there.

    Nets inside an instance take their flat names (x1.n becomes x1_n) and a device's inner node (a thermal
    node) goes to the extracted device of the same name or, failing that, to every extracted device of the
    same model on the same first terminals. Parallel devices on the same terminals (an emitter array drawn as
    several instances) give each of their extracted devices the mean of their values, whatever their order.
    Nodes that the extraction lacks (nets it leaves unnamed, inner nodes of devices it numbers) are left out.
    Returns (state, number of nodes left out).
    """
    _, _, kits = _flatten(schematic_text, cell, names=True)
    extracted = extracted_cell(netlist_text, cell)
    names = {name for name, _, _ in extracted["instances"]}
    by_path = {path: (kind, flat_nets) for path, kind, flat_nets in kits}
    renamed, inner_values, left_out = {}, {}, 0
    prefixes = [path.lower() + "." for path in paths]
    if not prefixes:
        raise ValueError(f"no instance of {cell} given")
    for node, value in node_state.items():
        prefix = next((prefix for prefix in prefixes if node.startswith(prefix)), None)
        if prefix is None:
            renamed[node] = value
            continue
        parts = node[len(prefix):].split(".")
        flat = "_".join(parts)
        if len(parts) == 1 or flat in extracted["nets"]:
            if flat in extracted["nets"]:
                renamed[prefix + flat] = value
            else:
                left_out += 1
            continue
        device, inner = "_".join(parts[:-1]), parts[-1]
        if device in names:
            targets = [device]
        elif device in by_path:
            kind, flat_nets = by_path[device]
            targets = [name for name, model, pins in extracted["instances"]
                       if model == kind and pins[:terminals] == tuple(flat_nets[:terminals])]
        else:
            targets = []
        if not targets:
            left_out += 1
        for target in targets:
            inner_values.setdefault(f"{prefix}{target}.{inner}", []).append(value)
    for node, values in inner_values.items():
        renamed[node] = sum(values) / len(values)
    return renamed, left_out


def without_shorted_devices(netlist_text, cell):
    """The netlist without the devices of the extracted cell whose terminals all sit on one net (drawn dummies),
    as LVS drops them. They carry no current and hold no charge between nets. Returns (text, names dropped)."""
    extracted = extracted_cell(netlist_text, cell)
    shorted = {name for name, _model, pins in extracted["instances"] if len(set(pins)) == 1}
    lines, inside, dropped = [], False, []
    for line in netlist_text.split("\n"):
        lowered = line.lower().split()
        if lowered[:2] == [".subckt", cell.lower()]:
            inside = True
        elif lowered[:1] == [".ends"]:
            inside = False
        elif inside and lowered and lowered[0] in shorted:
            dropped.append(lowered[0])
            continue
        lines.append(line)
    if sorted(dropped) != sorted(shorted):
        raise ValueError(f"shorted devices not found on one line: {sorted(shorted - set(dropped))}")
    return "\n".join(lines), sorted(dropped)
