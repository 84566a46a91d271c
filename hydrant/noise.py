"""Noise figure from ngspice .noise, and the noise-factor budget of the noise-cancelling LNA.

Circuit of the budget (low frequency, coupling capacitors short, cascodes pass current):
the source (EMF e, Rs) drives node X; R_X and R_B load X; the CG device (gate and bulk
at AC ground, total transconductance gmt = gm + gmb) takes its source current from X and
its drain current through R_CG gives outp; the CS device, gate at X through its gate
resistance rg, drives R_CS at outn. Analysis after the thesis "Noise-cancelling LNA with
notch filter and gain-boost N-path band-pass filter", chapter 2 (section 2.2.2).
"""

import math
import os
import re

import numpy as np
from scipy.constants import k as BOLTZMANN

T0 = 290.0


def nf_db(inoise_density, rs=50.0, t0=T0):
    """NF = 10 log10 F, F = inoise^2 / (4 k T0 Rs).

    inoise_density: input-referred noise voltage density (V/sqrt(Hz)) referred to the
    source EMF, as ngspice's inoise_spectrum with the source resistor held at T0.
    """
    v = np.asarray(inoise_density, dtype=float)
    if not (np.all(np.isfinite(v)) and np.all(v > 0)):
        raise ValueError("inoise density must be finite and positive")
    if not (rs > 0 and t0 > 0):
        raise ValueError(f"rs and t0 must be positive (got {rs}, {t0})")
    f = v ** 2 / (4.0 * BOLTZMANN * t0 * rs)
    return 10.0 * np.log10(f) if f.ndim else float(10.0 * np.log10(f))



def nf_db_noiseless_source(inoise_density, rs=50.0, t0=T0):
    """NF from a .noise run whose source resistor is noiseless (noisy=0): inoise then holds
    the circuit's noise alone, and the source's own 4 k T0 Rs, at T0 exactly, is added here:
    F = 1 + inoise^2 / (4 k T0 Rs)."""
    v = np.asarray(inoise_density, dtype=float)
    if not (np.all(np.isfinite(v)) and np.all(v >= 0)):
        raise ValueError("inoise density must be finite and not negative")
    return nf_db(np.sqrt(v ** 2 + 4.0 * BOLTZMANN * t0 * rs), rs, t0)

def spec_formula(rg, rs, gamma, gm_cs, r):
    """The specification's noise factor, as written (R = the common-gate load):

        F = 1 + rg/Rs + gamma/(gm_CS Rs) + Rs/R + 1/(gm_CS R)
    """
    return 1.0 + rg / rs + gamma / (gm_cs * rs) + rs / r + 1.0 / (gm_cs * r)


def budget(gmt, gm_cg, gm_cs, r_cg, r_cs, r_x, r_b, rg, gamma, rs=50.0, coupling=1.0, gamma_cg=None,
           flicker=0.0, temperature=T0):
    """Each source's share of the noise factor at low frequency, and F and NF (dB).

    No matching or balance is assumed. r_x and r_b may be math.inf (absent). The CS gate
    sees coupling * v_x (Cc against the capacitance at the CS gate). gamma is the CS
    channel-noise factor and gamma_cg the CG's (gamma when not given). flicker is the CS
    flicker noise at the analysis frequency as a fraction of its channel noise. The circuit's
    sources are at `temperature` (K), the source resistor at T0, so every term but the
    source's scales with temperature/T0.

        Zx = 1 / (1/Rs + 1/R_X + 1/R_B + gmt)     impedance at X
        T  = Zx / Rs                              v_x = T e
        A  = gmt R_CG + c gm_CS R_CS              v(outp, outn) = A v_x
        G  = A T                                  gain from the EMF

    Each term is the source's output noise over the source resistor's, 4 k T Rs G^2:

        source      1
        r_x, r_b    Rs/R_X, Rs/R_B                (current at X: out = A Zx i)
        r_cg, r_cs  R/(Rs G^2)                    (current at its own output: out = R i)
        cs_channel  gamma gm_CS R_CS^2/(Rs G^2)
        cs_flicker  flicker cs_channel
        cs_gate     rg (gm_CS R_CS)^2/(Rs G^2)    (voltage in series with the CS gate,
                                                   no gate current: out = gm_CS R_CS v)
        cg_channel  gamma_cg gm_CG (c gm_CS R_CS Zx - R_CG (1 - gmt Zx))^2/(Rs G^2)

    cg_channel: a current i from the CG drain to its source gives
    v_x = Zx i (the CG's own -gmt v_x included), outp = -R_CG (i - gmt v_x) and
    outn = -c gm_CS R_CS v_x, so v(outp, outn) = (c gm_CS R_CS Zx - R_CG (1 - gmt Zx)) i.
    As 1 - gmt Zx = Zx (1/Rs + 1/R_X + 1/R_B), it cancels at
    c gm_CS R_CS = R_CG (1/Rs + 1/R_X + 1/R_B), whatever gmt. Equal path amplitudes
    (c gm_CS R_CS = gmt R_CG) leave a residual, because R_X and R_B carry part of the
    source current: gmt = 1/Rs - 1/R_X at match puts balance at R_CG (1/Rs - 1/R_X).
    """
    gamma_cg = gamma if gamma_cg is None else gamma_cg
    for name, value in (("gmt", gmt), ("gm_cg", gm_cg), ("gm_cs", gm_cs), ("r_cg", r_cg),
                        ("r_cs", r_cs), ("gamma", gamma), ("gamma_cg", gamma_cg), ("rs", rs),
                        ("coupling", coupling)):
        if not (math.isfinite(value) and value > 0):
            raise ValueError(f"{name} must be finite and positive (got {value})")
    for name, value in (("r_x", r_x), ("r_b", r_b)):
        if not value > 0:
            raise ValueError(f"{name} must be positive or inf (got {value})")
    if not (math.isfinite(rg) and rg >= 0):
        raise ValueError(f"rg must be finite and >= 0 (got {rg})")
    if not (math.isfinite(flicker) and flicker >= 0):
        raise ValueError(f"flicker must be finite and >= 0 (got {flicker})")
    if not (math.isfinite(temperature) and temperature > 0):
        raise ValueError(f"temperature must be finite and positive (got {temperature})")

    zx = 1.0 / (1.0 / rs + 1.0 / r_x + 1.0 / r_b + gmt)
    t = zx / rs
    a = gmt * r_cg + coupling * gm_cs * r_cs
    g2 = (a * t) ** 2
    terms = {
        "source": 1.0,
        "r_x": rs / r_x,
        "r_b": rs / r_b,
        "r_cg": r_cg / (rs * g2),
        "r_cs": r_cs / (rs * g2),
        "cs_channel": gamma * gm_cs * r_cs ** 2 / (rs * g2),
        "cs_flicker": flicker * gamma * gm_cs * r_cs ** 2 / (rs * g2),
        "cs_gate": rg * (gm_cs * r_cs) ** 2 / (rs * g2),
        "cg_channel": gamma_cg * gm_cg * (coupling * gm_cs * r_cs * zx - r_cg * (1.0 - gmt * zx)) ** 2 / (rs * g2),
    }
    terms = {name: value * (1.0 if name == "source" else temperature / T0) for name, value in terms.items()}
    f = sum(terms.values())
    return {**terms, "F": f, "nf_db": 10.0 * math.log10(f)}


# Device groups of lna_analog outside the core, by instance path below the amplifier's own
# instance; their schematic names survive every configuration
OUTER_GROUPS = (
    ("r_x", ("xin.xrx",)),
    ("r_b", ("xin.xrb",)),
    ("bias", ("xbias.", "xdac.")),
    ("detectors", ("xdetp.", "xdetn.", "xcmp.")),
)
CORE = "xcore"
CORE_CELL = "lna_core"

# Groups of the core's devices, by the net base on a terminal
GATE_GROUPS = {"gcs": "cs", "vbcg": "cg", "vcascg": "cg_cascode", "vcascs": "cs_cascode"}
LOAD_GROUPS = {"outp": "r_cg", "outn": "r_cs"}
TRANSISTOR_GROUPS = ("cg", "cg_cascode", "cs", "cs_cascode")
CORE_GROUPS = (*TRANSISTOR_GROUPS, "r_cg", "r_cs")
WIRING_NETS = ("vss", "gcs", "vbcg", "vcascg", "vcascs", "x", "outp", "outn", "dcg", "dcs", "vdd")
GROUP_ORDER = (*CORE_GROUPS, *(name for name, _ in OUTER_GROUPS), "core_other", "wiring", "gate", "other")

KIT = "sky130_fd_pr__"


def net_base(node):
    """A node's net: its name before `__` (RC extraction names a net's pieces NET__...)."""
    return node.lower().split("__")[0]


def _logical_lines(text):
    """Lines with continuations joined and comments dropped, each with its first line number."""
    lines = []
    for number, raw in enumerate(text.split("\n"), 1):
        line = raw.split(";")[0].split(" $ ")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise ValueError(f"line {number}: a continuation with no line before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line.lstrip()[1:])
        else:
            lines.append((number, line.strip()))
    return lines


def _positional(line):
    """The tokens of an instance line before its first parameter, quoted expressions removed."""
    bare = re.sub(r"'[^']*'|\{[^}]*\}|\"[^\"]*\"", "", line)
    tokens = []
    for token in bare.split():
        if "=" in token:
            break
        tokens.append(token)
    return tokens


def _subckt(text, cell):
    """The logical lines inside the one definition of `cell` in a netlist."""
    lines = _logical_lines(text)
    starts = [k for k, (_, line) in enumerate(lines)
              if line.lower().split()[:2] == [".subckt", cell]]
    if len(starts) != 1:
        raise ValueError(f"the netlist defines {cell} {len(starts)} times, not once")
    body = []
    for number, line in lines[starts[0] + 1:]:
        words = line.lower().split()
        if words[0] == ".ends":
            return body
        if words[0] == ".subckt":
            raise ValueError(f"line {number}: a .subckt inside {cell}")
        body.append((number, line))
    raise ValueError(f"{cell} has no .ends")


def core_devices(netlist_text, cell=CORE_CELL):
    """The devices of the core (the subcircuit `cell` in `netlist_text`), each a dict:

        name   as written (ngspice lowers it in vector names)
        kind   "x" (a kit device) or "r" (an R element)
        model  the kit model, or "" for an R element
        nets   the net base of each terminal (the name before `__`), a gate resistor's own
               node <device>_g already replaced by its other side
        group  cg, cg_cascode, cs, cs_cascode (an nfet by its gate net: vbcg, vcascg, gcs,
               vcascs), r_cg, r_cs (a kit resistor on outp, on outn), core_other (a device
               with every terminal on vss), wiring (an R element), gate (an R element named
               Rgate_<device>, between the device's extracted gate node and <device>_g), or
               None (a capacitor, which makes no noise)
        net    a wiring resistor's net; for a gate resistor, the group of its device

    Every device must fall into a group, and each of cg, cg_cascode, cs, cs_cascode, r_cg
    and r_cs must hold one at least: a line that can't be read, an element other than X, R
    and C, or a device with no group raises ValueError."""
    # read the devices, capacitors left out
    body = _subckt(netlist_text, cell)
    devices, gates = [], {}
    for number, line in body:
        letter = line[0].lower()
        tokens = _positional(line)
        if letter == "c":
            continue
        if letter == "r":
            if len(tokens) < 3:
                raise ValueError(f"line {number}: an R element needs two nodes: {line!r}")
            device = {"name": tokens[0], "kind": "r", "model": "", "nodes": tokens[1:3]}
            if tokens[0].lower().startswith("rgate_"):
                owner = tokens[0][len("rgate_"):].lower()
                inner = [node for node in tokens[1:3] if node.lower() == f"{owner}_g"]
                if len(inner) != 1:
                    raise ValueError(f"line {number}: {tokens[0]} must join one node {owner}_g to the gate")
                gates[owner] = tokens[2] if tokens[1].lower() == f"{owner}_g" else tokens[1]
                device["owner"] = owner
        elif letter == "x":
            if len(tokens) < 3:
                raise ValueError(f"line {number}: a device needs nodes and a model: {line!r}")
            device = {"name": tokens[0], "kind": "x", "model": tokens[-1].lower(), "nodes": tokens[1:-1]}
        else:
            raise ValueError(f"line {number}: {cell} holds an element that is not X, R or C: {line!r}")
        devices.append(device)

    # resolve gate resistors, then classify
    names = {device["name"].lower() for device in devices}
    for owner in gates:
        if owner not in names:
            raise ValueError(f"Rgate_{owner} serves no device of {cell}")
    inner = {f"{owner}_g": node for owner, node in gates.items()}
    for device in devices:
        device["nets"] = [net_base(inner.get(node.lower(), node)) for node in device.pop("nodes")]
        device["group"], device["net"] = _classify(device)

    # name each gate resistor's device group, and check that every core group is there
    by_name = {device["name"].lower(): device for device in devices}
    for device in devices:
        if device["group"] == "gate":
            device["net"] = by_name[device.pop("owner")]["group"]
    count = {group: sum(device["group"] == group for device in devices) for group in CORE_GROUPS}
    empty = [group for group, n in count.items() if n == 0]
    if empty:
        raise ValueError(f"{cell} has no device in {', '.join(empty)}")
    return devices


def _classify(device):
    """(group, net) of one core device."""
    name, model, nets = device["name"], device["model"], device["nets"]
    if device["kind"] == "r":
        if "owner" in device:
            return "gate", None
        if nets[0] != nets[1]:
            raise ValueError(f"wiring resistor {name} joins two nets, {nets[0]} and {nets[1]}")
        return "wiring", nets[0]
    if not model.startswith(KIT):
        raise ValueError(f"{name}: model {model} is not a kit device")
    kind = model[len(KIT):]
    if kind.startswith("cap_"):
        return None, None
    if all(net == "vss" for net in nets):
        return "core_other", None
    # a decoupling capacitor: a transistor whose drain and source both sit on vss
    if kind.startswith("nfet_") and len(nets) == 4 and nets[0] == nets[2] == "vss":
        return "core_other", None
    if kind.startswith("nfet_") and len(nets) == 4 and nets[1] in GATE_GROUPS:
        return GATE_GROUPS[nets[1]], None
    if kind.startswith("res_"):
        loads = {LOAD_GROUPS[net] for net in nets if net in LOAD_GROUPS}
        if len(loads) == 1:
            return loads.pop(), None
    raise ValueError(f"{name} ({model} on {' '.join(nets)}) belongs to no group of the core")


def deck_text(path):
    """A deck's text followed by every file that it includes, at any depth, but the kit's
    (a path under $PDK_ROOT or a libs.tech folder). Relative paths are taken from the
    including file's folder; a missing file raises ValueError."""
    kit = os.environ.get("PDK_ROOT")
    texts, queue, seen = [], [os.path.abspath(path)], set()
    while queue:
        name = queue.pop(0)
        if name in seen:
            continue
        seen.add(name)
        try:
            with open(name) as handle:
                text = handle.read()
        except OSError as err:
            raise ValueError(f"{name}: cannot read ({err.strerror})") from err
        texts.append(text)
        for line in text.split("\n"):
            words = line.split()
            if len(words) < 2 or words[0].lower() not in (".include", ".inc"):
                continue
            target = os.path.join(os.path.dirname(name), words[1].strip("'\""))
            target = os.path.abspath(target)
            if "/libs.tech/" in target or (kit and target.startswith(os.path.abspath(kit) + os.sep)):
                continue
            queue.append(target)
    return "\n".join(texts)


def _vector_device(name, instance):
    """(path below `instance`, "total" or "flicker") of one per-device .noise vector, or
    None for a vector that is neither (a noise component other than flicker, a spectrum).

    ngspice 45 names a BSIM4 device's noise onoise.m.<path>.<m name>, with components
    .1overf, .id, .rg and so on; a resistor's onoise_r.<path>.<r name>, with components
    _thermal and _1overf. <path> is the instance path (lower case) of the device's
    subcircuit, so a kit nfet X13 in the core is onoise.m.<instance>.xcore.x13.msky130_...,
    a kit resistor XR0 is onoise_r.<instance>.xcore.xr0.x0.rbody (and .rhead), and an R
    element Rw0 onoise_r.<instance>.xcore.rw0."""
    mos, res = f"onoise.m.{instance}.", f"onoise_r.{instance}."
    if name.startswith(mos):
        path, _, last = name[len(mos):].rpartition(".")
        if last == "1overf":
            path, _, last = path.rpartition(".")
            return (f"{path}.{last}", "flicker") if last.startswith("m") and path else None
        return (f"{path}.{last}", "total") if last.startswith("m") and path else None
    if name.startswith(res):
        path = name[len(res):]
        if path.endswith("_thermal"):
            return None
        if path.endswith("_1overf"):
            return path[:-len("_1overf")], "flicker"
        return path, "total"
    return None


def device_split(vectors, instance, netlist_text, rs=50.0, t0=T0):
    """Each device group's share of F - 1 at one frequency, from a .noise run of lna_analog
    (instance `instance`) with a device summary, and the netlist that was simulated.

    vectors:       {name: one-point array} of the run's noise spectral densities
                   (wave.read_raw of a `write FILE all` after `noise ... lin 1 f f 1`)
    instance:      the lna_analog instance in the deck (xamp, xdut)
    netlist_text:  text holding the one lna_core subcircuit that was simulated (the
                   merged C-only extraction, signoff's RC extraction, with or without
                   Rgate_<device> gate resistors, or the schematic); deck_text() reads a
                   run folder's deck with its includes, core_devices() tells its groups

    Returns a dict:

        excess   F - 1 = inoise^2/(4 k T0 Rs), the source noiseless
        thermal  {group: share}, each group's noise but flicker
        flicker  {group: share}, flicker noise alone
        wiring   {net: share}, the wiring group by the net that each resistor sits on
        gate     {transistor group: share}, the gate group by the device served

    Groups are cg, cg_cascode, cs, cs_cascode, r_cg, r_cs, r_x, r_b, bias, detectors,
    core_other and other always; wiring and gate when the netlist has them. A share is
    onoise_group^2 / onoise^2 times F - 1. A core device with no noise vector, a vector
    of a core device that the netlist lacks, an outer group (r_x, r_b, bias, detectors)
    with no vector, or groups that do not add up to the output noise within 1% raise
    ValueError."""
    for name in ("inoise_spectrum", "onoise_spectrum"):
        if name not in vectors:
            raise ValueError(f"the noise vectors lack {name}")
        if np.size(vectors[name]) != 1:
            raise ValueError(f"{name} must hold one point, not {np.size(vectors[name])}")
    total = float(vectors["onoise_spectrum"][0]) ** 2
    if not total > 0:
        raise ValueError("onoise_spectrum is zero")
    excess = float(vectors["inoise_spectrum"][0]) ** 2 / (4.0 * BOLTZMANN * t0 * rs)
    devices = {device["name"].lower(): device for device in core_devices(netlist_text) if device["group"]}

    # add each vector's power to its group
    present = {device["group"] for device in devices.values()}
    groups = [group for group in GROUP_ORDER if group not in ("wiring", "gate") or group in present]
    power = {group: {"total": 0.0, "flicker": 0.0} for group in groups}
    parts = {"wiring": {}, "gate": {}}
    order = {name: k for k, name in enumerate((*WIRING_NETS, *TRANSISTOR_GROUPS))}
    for device in sorted(devices.values(), key=lambda d: (order.get(d["net"], len(order)), d["net"] or "")):
        if device["group"] in parts:
            parts[device["group"]][device["net"]] = 0.0
    found, outer = set(), set()
    for name, value in vectors.items():
        parsed = _vector_device(name, instance)
        if parsed is None:
            continue
        path, part = parsed
        if path.startswith(CORE + "."):
            key = path[len(CORE) + 1:].split(".")[0]
            if key not in devices:
                raise ValueError(f"noise vector {name} names core device {key}, which the netlist lacks: "
                                 "the netlist given is not the one simulated")
            device = devices[key]
            group = device["group"]
            if part == "total":
                found.add(key)
                if group in parts:
                    parts[group][device["net"]] += float(value[0]) ** 2
        else:
            group = next((g for g, prefixes in OUTER_GROUPS if path.startswith(prefixes)), "other")
            outer.add(group)
        power[group][part] += float(value[0]) ** 2
    missing = sorted(set(devices) - found)
    if missing:
        raise ValueError(f"no noise vector for {len(missing)} core devices ({', '.join(missing[:5])}): "
                         "the netlist given is not the one simulated")
    absent = [group for group, _ in OUTER_GROUPS if group not in outer]
    if absent:
        raise ValueError(f"no noise vector under {instance} for {', '.join(absent)}")
    summed = sum(p["total"] for p in power.values())
    if abs(summed / total - 1.0) > 0.01:
        raise ValueError(f"device noise adds up to {summed / total:.4f} of the output noise, not 1")

    scale = excess / total
    return {"excess": excess,
            "thermal": {group: (p["total"] - p["flicker"]) * scale for group, p in power.items()},
            "flicker": {group: p["flicker"] * scale for group, p in power.items()},
            "wiring": {net: value * scale for net, value in parts["wiring"].items()},
            "gate": {served: value * scale for served, value in parts["gate"].items()}}
