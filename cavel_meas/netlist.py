MAX_DEPTH = 64


def _strip_comment(line):
    quote = None
    for index, char in enumerate(line):
        if quote:
            if char == quote:
                quote = None
        elif char in "'\"":
            quote = char
        elif char == ";":
            return line[:index]
        elif char == "$" and (index == 0 or line[index - 1] in " \t"):
            return line[:index]
    return line


def _logical_lines(text, title_line):
    lines = []
    raw = text.splitlines()
    if title_line:
        raw = raw[1:]
    for number, line in enumerate(raw, start=2 if title_line else 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        stripped = _strip_comment(stripped).strip()
        if not stripped:
            continue
        if stripped.startswith("+"):
            if not lines:
                raise ValueError(f"line {number}: continuation line with nothing to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + stripped[1:].strip())
        else:
            lines.append((number, stripped))
    return [(number, line.lower()) for number, line in lines]


def _tokens(line, number):
    tokens = []
    current = ""
    depth = 0
    quote = None
    for char in line:
        if quote:
            current += char
            if char == quote:
                quote = None
        elif char in "'\"":
            quote = char
            current += char
        elif char == "{":
            depth += 1
            current += char
        elif char == "}":
            depth -= 1
            if depth < 0:
                raise ValueError(f"line {number}: unbalanced braces")
            current += char
        elif char in " \t" and depth == 0:
            if current:
                tokens.append(current)
            current = ""
        else:
            current += char
    if quote or depth:
        raise ValueError(f"line {number}: unbalanced quotes or braces")
    if current:
        tokens.append(current)

    # rejoin 'w = 1u' and 'w= 1u' into one parameter token
    merged = []
    for token in tokens:
        if merged and (token.startswith("=") or merged[-1].endswith("=")):
            merged[-1] += token
        else:
            merged.append(token)
    return merged


def _split_parameters(tokens):
    positional = []
    for token in tokens:
        if token == "params:" or "=" in token:
            break
        positional.append(token)
    return positional


def _parse(text, title_line):
    definitions = {}
    top = []
    globals_ = {"0"}
    stack = []
    in_control = False
    for number, line in _logical_lines(text, title_line):
        tokens = _tokens(line, number)
        word = tokens[0]
        if in_control:
            if word == ".endc":
                in_control = False
            continue
        if word == ".control":
            in_control = True
        elif word == ".end":
            break
        elif word == ".subckt":
            fields = _split_parameters(tokens[1:])
            if not fields:
                raise ValueError(f"line {number}: .subckt without a name")
            name = fields[0]
            if name in definitions or any(entry["name"] == name for entry in stack):
                raise ValueError(f"line {number}: subcircuit {name!r} is defined twice")
            stack.append({"name": name, "ports": fields[1:], "body": []})
        elif word == ".ends":
            if not stack:
                raise ValueError(f"line {number}: .ends without .subckt")
            entry = stack.pop()
            if len(tokens) > 1 and tokens[1] != entry["name"]:
                raise ValueError(f"line {number}: .ends {tokens[1]} closes {entry['name']}")
            definitions[entry["name"]] = entry
        elif word == ".global":
            globals_.update(tokens[1:])
        elif word.startswith("x"):
            fields = _split_parameters(tokens)
            if len(fields) < 2:
                raise ValueError(f"line {number}: instance {word!r} names no subcircuit")
            instance = (number, word, fields[1:-1], fields[-1])
            (stack[-1]["body"] if stack else top).append(instance)
    if stack:
        raise ValueError(f"subcircuit {stack[-1]['name']!r} has no .ends")
    return definitions, top, globals_


def devices(netlist_text, kinds, title_line=False):
    """Flatten the hierarchy and list every instance of a subcircuit in kinds.

    Returns (instance, kind, nets) in netlist order, for example
    ('xdut.xg.xq1', 'npn13g2', ['xdut.xg.c1', 'outp', 'xdut.xg.e1p', '0']).
    Nets are named as ngspice names them. ngspice turns every net called
    gnd into node 0, a subcircuit port called gnd included, so gnd is
    reported as '0' wherever it appears. Set title_line for a whole deck,
    whose first line is its title.
    """
    if not isinstance(netlist_text, str) or not netlist_text.strip():
        raise ValueError("netlist text is empty")
    wanted = {kind.lower() for kind in kinds}
    if not wanted:
        raise ValueError("no device kinds given")
    definitions, top, globals_ = _parse(netlist_text, title_line)

    found = []

    def net_name(net, prefix, ports):
        if net in ("0", "gnd"):
            return "0"
        if net in ports:
            return ports[net]
        if net in globals_ or not prefix:
            return net
        return f"{prefix}.{net}"

    def expand(body, prefix, ports, depth):
        if depth > MAX_DEPTH:
            raise ValueError(f"subcircuits nest deeper than {MAX_DEPTH} levels at {prefix!r}")
        for number, name, nets, kind in body:
            path = f"{prefix}.{name}" if prefix else name
            outer = [net_name(net, prefix, ports) for net in nets]
            if kind in wanted:
                found.append((path, kind, outer))
            elif kind in definitions:
                definition = definitions[kind]
                if len(definition["ports"]) != len(nets):
                    raise ValueError(
                        f"line {number}: {path} gives {len(nets)} nets to {kind!r}, "
                        f"which has {len(definition['ports'])} ports")
                inner = {}
                for port, net in zip(definition["ports"], outer):
                    if port in ("0", "gnd"):
                        continue
                    inner[port] = net
                expand(definition["body"], path, inner, depth + 1)

    expand(top, "", {}, 0)
    if not found:
        raise ValueError(f"no instance of {sorted(wanted)} found in the netlist")
    return found


def save_lines(devs, per_line=8, dot=False):
    """ngspice save lines for every terminal net of devs, ground left out."""
    if not devs:
        raise ValueError("no devices to save")
    nets = []
    for device in devs:
        for net in device[2]:
            if net != "0" and net not in nets:
                nets.append(net)
    if not nets:
        raise ValueError("every terminal is on ground, nothing to save")
    command = ".save" if dot else "save"
    return [
        command + " " + " ".join(f"v({net})" for net in nets[start:start + per_line])
        for start in range(0, len(nets), per_line)
    ]
