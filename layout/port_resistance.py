"""Port resistance of an RC-extracted cell."""

import argparse
import collections
import re
import sys

import numpy as np
import scipy.sparse as sparse
import scipy.sparse.linalg as sparse_linalg

from merge_devices import read_lines

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)(meg|[tgkmunpf])?[a-zA-Z]*", text, re.IGNORECASE)
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)


def base(node):
    return node.split("__")[0]


def read_netlist(path):
    lines = read_lines(path)
    ports, resistors, devices = None, [], []
    for line in lines:
        words = line.split()
        kind = words[0][0].upper()
        if words[0].lower() == ".subckt":
            ports = words[2:]
        elif kind == "R":
            if len(words) < 4:
                raise ValueError(f"resistor without a value: {line}")
            value = number(words[3])
            if value <= 0:
                raise ValueError(f"resistor of {value} ohm: {line}")
            resistors.append((words[1], words[2], value))
        elif kind == "X":
            model = next((word for word in words[1:] if word.startswith("sky130_fd_pr__")), None)
            if model and "fet" in model:
                devices.append((words[0], model, words[1:5]))
    if ports is None:
        raise ValueError(f"no .subckt in {path}")
    return ports, resistors, devices


def resistance(resistors, port, terminals):
    """Resistance from the port node to the terminals, joined into one node."""
    edges = [(a, b, r) for a, b, r in resistors if base(a) == base(port)]
    nodes = sorted({a for a, _, _ in edges} | {b for _, b, _ in edges} | {port} | set(terminals))
    index = {node: i for i, node in enumerate(nodes)}
    ground = index[terminals[0]]
    for node in terminals:
        index[node] = ground
    size = len(nodes)
    rows, cols, values = [], [], []
    for a, b, r in edges:
        i, j = index[a], index[b]
        if i == j:
            continue
        g = 1.0 / r
        rows += [i, j, i, j]
        cols += [i, j, j, i]
        values += [g, g, -g, -g]
    matrix = sparse.csr_matrix((values, (rows, cols)), shape=(size, size))
    keep = [i for i in range(size) if i != ground]
    position = {node: k for k, node in enumerate(keep)}
    if index[port] == ground:
        return 0.0

    # Tie floating islands weakly to the terminals, so the matrix stays regular
    reduced = matrix[keep][:, keep] + sparse.identity(len(keep)) * 1e-12
    current = np.zeros(len(keep))
    current[position[index[port]]] = 1.0
    voltage = sparse_linalg.spsolve(reduced.tocsc(), current)
    value = float(voltage[position[index[port]]])
    if not np.isfinite(value) or value > 1e9:
        raise ValueError(f"{port} does not reach its terminals")
    return value


def groups_of(devices):
    groups = collections.OrderedDict()
    for name, model, (drain, gate, source, bulk) in devices:
        if base(gate) == base(drain) == base(source):
            continue
        ends = tuple(sorted({base(drain), base(source)}))
        group = groups.setdefault((model, base(gate), ends), collections.defaultdict(set))
        group[base(gate)].add(gate)
        group["n"].add(name)
        for node in (drain, source):
            group[base(node)].add(node)
    return groups


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist")
    args = parser.parse_args()
    ports, resistors, devices = read_netlist(args.netlist)
    print(f"port_resistance: {len(resistors)} resistors, {len(devices)} transistors in {args.netlist}")

    # Solve each port to the gate and channel ends of each device group
    for (model, gate, ends), group in groups_of(devices).items():
        figures = []
        for net in (gate,) + ends:
            if net not in ports:
                continue
            role = "gates" if net == gate else "ends"
            figures.append(f"{net}->{role} {resistance(resistors, net, sorted(group[net])):.3f}")
        print(f"{model[14:]:14s} g={gate:7s} ends={','.join(ends):9s} n={len(group['n']):4d}  " + "  ".join(figures))


if __name__ == "__main__":
    try:
        main()
    except ValueError as error:
        sys.exit(f"port_resistance: {error}")
