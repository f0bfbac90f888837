import os

import numpy as np


def _check_file(path):
    if not os.path.isfile(path):
        raise ValueError(f"{path}: no such file")
    with open(path, "rb") as handle:
        data = handle.read()
    if not data.strip():
        raise ValueError(f"{path}: file is empty")
    return data


def _next_line(data, pos, path):
    end = data.find(b"\n", pos)
    if end < 0:
        raise ValueError(f"{path}: header ends without a data section")
    return data[pos:end].decode("latin-1").rstrip("\r"), end + 1


def _header(data, pos, path):
    fields = {}
    names = []
    while True:
        line, pos = _next_line(data, pos, path)
        if not line.strip():
            continue
        key, sep, value = line.partition(":")
        key = key.strip().lower()
        if not sep:
            raise ValueError(f"{path}: unexpected header line {line!r}")
        if key == "variables":
            count = _count(fields, "no. variables", path)
            for _ in range(count):
                line, pos = _next_line(data, pos, path)
                parts = line.split()
                if len(parts) < 3 or not parts[0].isdigit():
                    raise ValueError(f"{path}: bad variable line {line!r}")
                names.append(parts[1])
            continue
        if key in ("values", "binary"):
            return fields, names, key, pos
        fields[key] = value.strip()


def _count(fields, key, path):
    text = fields.get(key)
    if text is None:
        raise ValueError(f"{path}: header has no '{key}' line")
    try:
        value = int(text)
    except ValueError:
        raise ValueError(f"{path}: '{key}' is not a number ({text!r})") from None
    if value < 1:
        raise ValueError(f"{path}: '{key}' is {value}")
    return value


def _binary_values(data, pos, points, count, is_complex, path):
    width = 2 if is_complex else 1
    size = points * count * width * 8
    if len(data) - pos < size:
        raise ValueError(
            f"{path}: binary data is truncated ({len(data) - pos} of {size} bytes)")
    flat = np.frombuffer(data, dtype="<f8", count=points * count * width, offset=pos)
    if is_complex:
        flat = flat[0::2] + 1j * flat[1::2]
    return flat.reshape(points, count), pos + size


def _ascii_values(data, pos, points, count, is_complex, path):
    table = np.empty((points, count), dtype=complex if is_complex else float)
    point = 0
    column = count
    while point < points:
        if pos >= len(data):
            raise ValueError(f"{path}: ascii data is truncated at point {point} of {points}")
        end = data.find(b"\n", pos)
        if end < 0:
            end = len(data)
        tokens = data[pos:end].decode("latin-1").split()
        pos = end + 1
        if not tokens:
            continue
        if column == count:
            if tokens[0] != str(point):
                raise ValueError(f"{path}: expected point {point}, found {tokens[0]!r}")
            tokens = tokens[1:]
            column = 0
        for token in tokens:
            if column >= count:
                raise ValueError(f"{path}: too many values at point {point}")
            table[point, column] = _number(token, is_complex, path)
            column += 1
        if column == count:
            point += 1
    return table, pos


def _number(token, is_complex, path):
    try:
        if is_complex:
            real, imag = token.split(",")
            return complex(float(real), float(imag))
        return float(token)
    except ValueError:
        raise ValueError(f"{path}: cannot read value {token!r}") from None


def read_raw(path):
    """Return every plot of an ngspice raw file, binary or ascii.

    Each plot is a dict with 'title', 'plotname', 'flags', 'scale' (the name
    of the first vector) and 'vectors' (name -> numpy array, in file order).
    Names are kept as the file spells them. In a complex plot the scale is
    returned as a real array and every other vector as complex.
    """
    data = _check_file(path)
    plots = []
    pos = 0
    while pos < len(data) and data[pos:].strip():
        fields, names, kind, pos = _header(data, pos, path)
        points = _count(fields, "no. points", path)
        count = _count(fields, "no. variables", path)
        if len(names) != count:
            raise ValueError(f"{path}: {len(names)} variables listed, header says {count}")
        if len(set(names)) != count:
            raise ValueError(f"{path}: duplicate vector names in plot {fields.get('plotname')!r}")
        flags = fields.get("flags", "").lower().split()
        is_complex = "complex" in flags
        if kind == "binary":
            table, pos = _binary_values(data, pos, points, count, is_complex, path)
        else:
            table, pos = _ascii_values(data, pos, points, count, is_complex, path)
        if not np.all(np.isfinite(table)):
            raise ValueError(f"{path}: NaN or infinite values in plot {fields.get('plotname')!r}")

        vectors = {}
        for index, name in enumerate(names):
            column = np.array(table[:, index])
            if is_complex and index == 0:
                column = column.real.copy()
            vectors[name] = column
        plots.append({
            "title": fields.get("title", ""),
            "plotname": fields.get("plotname", ""),
            "flags": flags,
            "scale": names[0],
            "vectors": vectors,
        })
    if not plots:
        raise ValueError(f"{path}: no plots found")
    return plots


def _strip_voltage(net):
    name = net.strip().lower()
    if name.startswith("v(") and name.endswith(")"):
        name = name[2:-1].strip()
    return name


def find_voltage(vectors, net):
    """Node voltage of net from a mapping that names it 'v(net)' or 'net'."""
    name = _strip_voltage(net)
    if not name:
        raise ValueError("empty net name")
    lowered = {key.lower(): key for key in vectors}
    for candidate in (f"v({name})", name):
        if candidate in lowered:
            return np.asarray(vectors[lowered[candidate]])
    raise ValueError(f"no voltage vector for net {name!r}")


def vector(plot, net):
    """Node voltage of net in one plot of read_raw, spelt 'v(net)' or 'net'."""
    return find_voltage(plot["vectors"], net)


def read_wrdata(path, count, is_complex=False):
    """Read ngspice wrdata output holding count vectors.

    Each vector takes an x column and one value column (re and im columns
    when complex). With wr_singlescale only the first x column is present,
    and a wr_vecnames header line is skipped. Returns x and a 2-D array
    (points by count), complex when is_complex.
    """
    if not isinstance(count, int) or count < 1:
        raise ValueError(f"vector count must be a positive integer, not {count!r}")
    text = _check_file(path).decode("latin-1")

    rows = []
    first = True
    for number, line in enumerate(text.splitlines(), start=1):
        tokens = line.split()
        if not tokens:
            continue
        try:
            rows.append([float(token) for token in tokens])
        except ValueError:
            if not first:
                raise ValueError(f"{path}: line {number} is not numeric: {line.strip()!r}") from None
        first = False
    if len(rows) < 2:
        raise ValueError(f"{path}: fewer than two data rows")
    widths = {len(row) for row in rows}
    if len(widths) != 1:
        raise ValueError(f"{path}: rows have differing column counts {sorted(widths)}")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: NaN or infinite values")

    values_per_vector = 2 if is_complex else 1
    width = table.shape[1]
    if width == count * (1 + values_per_vector):
        step = 1 + values_per_vector
        starts = [index * step for index in range(count)]
        for start in starts[1:]:
            if not np.allclose(table[:, start], table[:, 0], rtol=1e-6, atol=0.0):
                raise ValueError(f"{path}: x columns disagree, so the vectors are not on one scale")
        columns = [start + 1 for start in starts]
    elif width == 1 + count * values_per_vector:
        columns = [1 + index * values_per_vector for index in range(count)]
    else:
        raise ValueError(
            f"{path}: {width} columns do not fit {count} {'complex' if is_complex else 'real'} vectors")

    x = table[:, 0].copy()
    if is_complex:
        values = np.stack([table[:, c] + 1j * table[:, c + 1] for c in columns], axis=1)
    else:
        values = np.stack([table[:, c] for c in columns], axis=1)
    return x, values
