"""Merged netlist of the extracted core."""

import collections
import re
import sys

SIZES = ("w", "ad", "as", "pd", "ps")


def parse_params(words):
    params = {}
    for word in words:
        key, _, value = word.partition("=")
        params[key.lower()] = value
    return params


def number(text):
    scale = {"k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
    match = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", text)
    value = float(match.group(1))
    suffix = match.group(2).lower()
    return value * scale.get(suffix[:1], 1.0)


def read_lines(path):
    lines = []
    for line in open(path):
        line = line.rstrip("\n")
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            lines.append(line)
    return lines


def read_schematic(path, cell):
    ports, devices = [], []
    for line in read_lines(path):
        words = line.split()
        if words[0].lower() == ".subckt" and words[1] == cell:
            ports = words[2:]
        elif words[0][0] in "Xx" and len(words) > 5 and "fet" in words[5]:
            devices.append((words[0], words[5], words[1:5]))
    return ports, devices


def main():
    flat, schematic, out = sys.argv[1:4]
    cell = "lna_core"
    ports, sch_devices = read_schematic(schematic, cell)
    print(f"merge_devices: {len(sch_devices)} transistors and ports {' '.join(ports)} in {schematic}")

    # Group the transistors by model, gate, bulk, length and channel ends
    groups = collections.OrderedDict()
    others, caps = [], []
    dropped = 0
    for line in read_lines(flat):
        words = line.split()
        if words[0][0] in "Cc":
            caps.append(words[1:4])
            continue
        if words[0][0] not in "Xx":
            continue
        model = next(w for w in words[1:] if w.startswith("sky130_fd_pr__"))
        position = words.index(model)
        nets = words[1:position]
        params = parse_params(words[position + 1:])
        if len(set(nets)) == 1:
            dropped += 1
            continue
        if "fet" not in model:
            others.append((model, nets, words[position + 1:]))
            continue
        drain, gate, source, bulk = nets
        key = (model, gate, bulk, params["l"], tuple(sorted((drain, source))))
        group = groups.setdefault(key, {"d": drain, "s": source, "nf": 0,
                                        **{name: 0.0 for name in SIZES}})
        if drain != group["d"]:
            params["ad"], params["as"] = params["as"], params["ad"]
            params["pd"], params["ps"] = params["ps"], params["pd"]
        group["nf"] += 1
        for name in SIZES:
            group[name] += number(params[name])

    # Name inner nets and devices after the schematic
    rename = {net: net for net in ports}
    names = {}
    for _ in range(3):
        for key, group in groups.items():
            model, gate, bulk = key[:3]
            ends = {rename.get(group["d"]), rename.get(group["s"])}
            for name, sch_model, (d, g, s, b) in sch_devices:
                if sch_model != model or g != rename.get(gate, gate):
                    continue
                if not ends & {d, s} - {None}:
                    continue
                names[key] = (name, d)
                for mine, other, theirs, their_other in ((group["d"], group["s"], d, s),
                                                         (group["s"], group["d"], s, d)):
                    if mine in rename:
                        continue
                    if rename.get(other) == their_other:
                        rename[mine] = theirs
                    elif rename.get(other) == theirs:
                        rename[mine] = their_other

    def net(name):
        return rename.get(name, name.replace("#", "_").replace("/", "_"))

    # Write the merged netlist
    with open(out, "w") as handle:
        handle.write("* lna_core, extracted by Magic, parallel fingers merged\n")
        handle.write(f".subckt {cell} {' '.join(ports)}\n")
        for index, (key, group) in enumerate(groups.items()):
            model, gate, bulk, length = key[:4]
            name, sch_drain = names.get(key, (f"XM{index}", None))

            # Orient the device as in the schematic, so that probes read the same vds
            if sch_drain is not None and net(group["d"]) != sch_drain:
                group["d"], group["s"] = group["s"], group["d"]
                group["ad"], group["as"] = group["as"], group["ad"]
                group["pd"], group["ps"] = group["ps"], group["pd"]
            sizes = " ".join(f"{n}={group[n]:.6g}" for n in SIZES)
            handle.write(f"{name} {net(group['d'])} {net(gate)} {net(group['s'])} {net(bulk)} {model} "
                         f"l={length} nf={group['nf']} {sizes}\n")
            print(f"merge_devices: {name} {model} nf={group['nf']} w={group['w']:.6g} "
                  f"d={net(group['d'])} g={net(gate)} s={net(group['s'])}")
        for index, (model, nets, params) in enumerate(others):
            prefix = "XC" if "cap" in model else "XR"
            handle.write(f"{prefix}{index} {' '.join(net(n) for n in nets)} {model} {' '.join(params)}\n")
        for index, (a, b, value) in enumerate(caps):
            handle.write(f"C{index} {net(a)} {net(b)} {value}\n")
        handle.write(".ends\n")
    print(f"merge_devices: {len(groups)} transistors, {len(others)} other devices, {len(caps)} capacitors, "
          f"{dropped} shorted dummies dropped; wrote {out}")


if __name__ == "__main__":
    main()
