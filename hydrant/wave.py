"""ngspice wrdata reader."""

import math

import numpy as np


def read(path, names=None, complex=None):
    """Return {name: numpy array} for the scale and every vector in `path`.

    The file is ngspice 45's `wrdata` with `set wr_singlescale` and `set wr_vecnames`: one
    header line of names, then a row per point. The scale comes first (`time`,
    `frequency`), then a column per real vector; a complex vector (every vector of an .ac
    plot) takes two columns, real then imaginary, and its name is written twice:

         frequency       v(in)           v(in)           mag(v(out))
         1.00000000e+05  1.00000000e+00  0.00000000e+00  9.95037187e-01

    names:   vectors that must be present (lower case, as ngspice writes them);
             a missing one raises ValueError.
    complex: None: the header tells (a name written twice in a row is one complex
             vector); True: every vector must be complex; False: every column is a
             real vector.
    Any fault (missing file, no header, no rows, a short or garbled row, NaN or inf,
    a missing vector) raises ValueError naming the file.
    """
    path, lines = _lines(path)
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise ValueError(f"{path}: empty file")

    header = lines[0].lower().split()
    if len(header) < 2 or _is_number(header[0]):
        raise ValueError(f"{path}: no header line of vector names (set wr_vecnames)")
    scale = header[0]
    if scale in header[1:]:
        raise ValueError(f"{path}: scale '{scale}' repeated: written without wr_singlescale")
    columns = _columns(path, header[1:], complex)

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise ValueError(f"{path}: line {number} has {len(fields)} columns, header has {len(header)}")
        try:
            row = [float(x) for x in fields]
        except ValueError as err:
            raise ValueError(f"{path}: line {number} is not numeric: {line.strip()!r}") from err
        if not all(math.isfinite(x) for x in row):
            raise ValueError(f"{path}: line {number} holds NaN or inf: {line.strip()!r}")
        rows.append(row)
    if not rows:
        raise ValueError(f"{path}: header but no data rows")
    data = np.array(rows)

    out = {scale: data[:, 0]}
    for name, first, is_complex in columns:
        if is_complex:
            out[name] = data[:, first] + 1j * data[:, first + 1]
        else:
            out[name] = data[:, first]
    for name in names or ():
        if name.lower() not in out:
            raise ValueError(f"{path}: vector '{name}' not in file (has {', '.join(out)})")
    return out


def _columns(path, names, complex):
    """[(name, first data column, is_complex)] from the header names after the scale."""
    columns = []
    i = 0
    while i < len(names):
        pair = i + 1 < len(names) and names[i + 1] == names[i]
        if complex is False:
            pair = False
        elif complex is True and not pair:
            raise ValueError(f"{path}: vector '{names[i]}' has one column, complex expected")
        if any(names[i] == name for name, _, _ in columns):
            raise ValueError(f"{path}: vector '{names[i]}' appears twice")
        columns.append((names[i], i + 1, pair))
        i += 2 if pair else 1
    return columns


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def read_raw(path):
    """Plot name and {vector: numpy array} of an ASCII raw file that ngspice's `write`
    made with `set filetype=ascii` (real vectors only). A missing file, a short or garbled
    header or value list, or a value that is not finite fails."""
    path, lines = _lines(path)
    fields = {}
    for number, line in enumerate(lines):
        if line in ("Variables:", "Values:"):
            body = number + 1
            break
        key, _, value = line.partition(":")
        fields[key.strip()] = value.strip()
    else:
        raise ValueError(f"{path}: no Variables or Values section")
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        raise ValueError(f"{path}: no readable variable or point count") from None
    if "complex" in fields.get("Flags", ""):
        raise ValueError(f"{path}: complex vectors are not read here")
    if len(lines) < body + count + 1 or lines[body + count] != "Values:":
        raise ValueError(f"{path}: fewer than {count} variables listed")
    names = []
    for index, line in enumerate(lines[body:body + count]):
        parts = line.split()
        if len(parts) < 2 or parts[0] != str(index):
            raise ValueError(f"{path}: garbled variable line {line!r}")
        names.append(parts[1])
    tokens = " ".join(lines[body + count + 1:]).split()
    if len(tokens) != points * (count + 1):
        raise ValueError(f"{path}: {len(tokens)} values, not {points} points of {count}")
    try:
        values = np.array(tokens, dtype=float).reshape(points, count + 1)[:, 1:]
    except ValueError:
        raise ValueError(f"{path}: a value is not numeric") from None
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{path}: a value is NaN or inf")
    return fields.get("Plotname", ""), {name: values[:, k] for k, name in enumerate(names)}


def read_keyvalues(path):
    """`name value` lines into a dict of floats; a missing file or a garbled line fails."""
    path, lines = _lines(path)
    values = {}
    for line in lines:
        if not line.strip():
            continue
        parts = line.split()
        try:
            values[parts[0]] = float(parts[1])
        except (IndexError, ValueError):
            raise ValueError(f"{path}: garbled line {line!r}") from None
        if len(parts) != 2 or not math.isfinite(values[parts[0]]):
            raise ValueError(f"{path}: garbled line {line!r}")
    return values


def _lines(path):
    """(path as text, the file's lines); a file that can't be read fails."""
    path = str(path)
    try:
        with open(path) as fh:
            return path, fh.read().splitlines()
    except OSError as err:
        raise ValueError(f"{path}: cannot read ({err.strerror})") from err
