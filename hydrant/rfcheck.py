"""RF path on the core's RC extraction"""

import math
import os
import re
import sys

import numpy as np

from . import noise, rf, wave
from .model import Failed, SPICEINIT, _amplifier, _run

CODES = tuple(range(32))
F_BALANCE = 400e6
BAND = (0.4e9, 2.45e9, 42)
NOISE_MHZ = (2450, 400)

# Poly sheet resistance (ohm/sq) and poly contact resistance (ohm a contact) at the kit's
# typical, low and high resistor corners, as Magic's sky130A extraction styles give them
POLY_SHEET = {"typ": 48.2, "low": 42.2, "high": 55.8}
POLY_CONTACT = {"typ": 152.0, "low": 52.0, "high": 252.0}


def read_gate_ends(path):
    """{gate net: contacted ends} from the layout's gate file (`net ends` lines)."""
    try:
        lines = open(path).read().split("\n")
    except OSError as err:
        raise Failed(f"{path}: cannot read ({err.strerror}); make layout writes it") from err
    ends = {}
    for line in lines:
        if not line.strip():
            continue
        parts = line.split()
        if len(parts) != 2 or parts[1] not in ("1", "2"):
            raise Failed(f"{path}: garbled line {line!r}")
        ends[parts[0]] = int(parts[1])
    if not ends:
        raise Failed(f"{path} names no gate")
    return ends


def _params(words):
    return {k.lower(): v for k, _, v in (w.partition("=") for w in words if "=" in w)}


def _number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", text)
    scale = {"": 1.0, "u": 1e-6, "n": 1e-9, "m": 1e-3}
    if not match or match.group(2).lower() not in scale:
        raise Failed(f"cannot read the number {text!r}")
    return float(match.group(1)) * scale[match.group(2).lower()]


def head_contacts(l):
    """Poly contacts (0.17 um, 0.17 um apart, 0.05 um inside the poly) across a gate head
    as wide as the gate is long; a short gate's head is widened to hold one."""
    return max(1, int((l + 0.07) / 0.34 + 1e-9))


def finger_gate_resistance(w, l, nf, ends, sheet, contact):
    """Intrinsic gate resistance (ohm) of a device of nf fingers, total width w and length
    l (um): each finger's poly over the channel, distributed and fed from `ends` ends,
    sheet (w/nf)/l / (3 ends^2), in series with the poly contacts of each contacted end,
    contact/(ends head_contacts(l)); the fingers in parallel."""
    if not (w > 0 and l > 0 and nf >= 1 and ends in (1, 2) and sheet > 0 and contact >= 0):
        raise Failed(f"gate resistance of w={w} l={l} nf={nf} ends={ends} sheet={sheet} contact={contact}")
    return (sheet * (w / nf) / l / (3.0 * ends ** 2) + contact / (ends * head_contacts(l))) / nf


def gate_resistance(text, ends, res, subckt="lna_core"):
    """Each transistor's gate resistance in `subckt`: (netlist, figures).

    The kit's models have rgatemod = 0. On a netlist with no resistor at any gate (the
    C-only extraction, the schematic), a resistor Rgate_<device> of the drawn fingers'
    estimate is put in series with each gate, between the gate node and a new node
    <device>_g. Magic's RC extraction instead joins each finger's gate at the middle of
    its channel, through the poly contacts and the poly up to there, which is more than
    the distributed estimate: that netlist is kept as it is, and each finger's resistance
    at its gate node (the resistors there in parallel) must reach its estimate at the
    typical sheet and contact values that the extraction uses at every corner, or the
    check fails. The estimate added to a C-only netlist takes the corner's values (res:
    typ, low or high). Dummies (gate on vss) are left out. Figures: gate_ohm_<net>, the
    fingers on a gate net in parallel, and gate_est_ohm_<net>, the estimate."""
    lines = text.split("\n")
    first, last = subckt_span(lines, subckt)
    at_node, devices = {}, []
    for k in range(first + 1, last):
        words = lines[k].split()
        if not words:
            continue
        if words[0].lower().startswith("r") and len(words) >= 4:
            value = _number(words[3])
            for node in words[1:3]:
                at_node[node.lower()] = at_node.get(node.lower(), 0.0) + 1.0 / value
        model = next((w for w in words if w.startswith("sky130_fd_pr__") and "fet" in w), None)
        if words[0].lower().startswith("x") and model and noise.net_base(words[2]) != "vss":
            devices.append(k)
    if not devices:
        raise Failed(f"no transistor found in subcircuit {subckt}")
    extracted = [lines[k].split()[2].lower() in at_node for k in devices]
    if any(extracted) and not all(extracted):
        raise Failed("some gates have extracted resistance and some none: a partly extracted netlist")

    estimate, actual, added = {}, {}, []
    for k in devices:
        words = lines[k].split()
        name, gate = words[0], words[2]
        net = noise.net_base(gate)
        if net not in ends:
            raise Failed(f"{name}: gate net {net} has no contacted-ends entry in the layout's gate file")
        p = _params(words[6:])
        try:
            w, l, nf = _number(p["w"]), _number(p["l"]), int(float(p.get("nf", "1")))
        except KeyError as err:
            raise Failed(f"{name}: no {err.args[0]} on the device line") from None
        r = finger_gate_resistance(w, l, nf, ends[net], POLY_SHEET[res], POLY_CONTACT[res])
        estimate[net] = estimate.get(net, 0.0) + 1.0 / r
        if all(extracted):
            r = finger_gate_resistance(w, l, nf, ends[net], POLY_SHEET["typ"], POLY_CONTACT["typ"])
            held = 1.0 / at_node[gate.lower()]
            if held < r:
                raise Failed(f"{name}: the extraction holds {held:.4g} ohm at its gate, less than the estimate "
                             f"{r:.4g} ohm: it no longer carries the gate's own poly")
            actual[net] = actual.get(net, 0.0) + 1.0 / held
        else:
            actual[net] = estimate[net]
            lines[k] = " ".join([name, words[1], f"{name}_g"] + words[3:])
            added.append(f"Rgate_{name} {gate} {name}_g {r:.6g}")
    lines[last:last] = added
    figures = {f"gate_ohm_{net}": 1.0 / g for net, g in sorted(actual.items())}
    figures |= {f"gate_est_ohm_{net}": 1.0 / g for net, g in sorted(estimate.items())}
    figures["gate_added"] = int(bool(added))
    return "\n".join(lines), figures


def subckt_span(lines, name):
    """(first, last) line index of subcircuit `name`, .subckt to .ends."""
    first = next((i for i, line in enumerate(lines)
                  if line.lower().split()[:2] == [".subckt", name.lower()]), None)
    if first is None:
        raise Failed(f"no subcircuit {name}")
    last = next((i for i in range(first, len(lines)) if lines[i].lower().split()[:1] == [".ends"]), None)
    if last is None:
        raise Failed(f"subcircuit {name} has no .ends")
    return first, last


def swap_subckt(text, donor, name="lna_core"):
    """`text` with its subcircuit `name` replaced by the one in `donor`."""
    lines, other = text.split("\n"), donor.split("\n")
    first, last = subckt_span(lines, name)
    a, b = subckt_span(other, name)
    return "\n".join(lines[:first] + other[a:b + 1] + lines[last + 1:])


def balance(ratios_db):
    """(code, fractional code) where |outp|/|outn| at the balance tone crosses 0 dB, from
    the ratio in dB at each code. The code is the nearer of the two codes around the
    crossing. Where the ratio does not cross inside the DAC, the code is the end nearer to
    balance and the fractional code is extrapolated from the last two codes there, outside
    0 to 31."""
    codes = sorted(ratios_db)
    r = np.array([ratios_db[c] for c in codes], dtype=float)
    if len(codes) < 2 or not np.all(np.isfinite(r)):
        raise Failed("the path ratios must be finite at two or more codes")
    for k in range(len(codes) - 1):
        if r[k] == 0 or (r[k] > 0) != (r[k + 1] > 0):
            frac = codes[k] + r[k] / (r[k] - r[k + 1]) * (codes[k + 1] - codes[k])
            return (codes[k] if abs(r[k]) <= abs(r[k + 1]) else codes[k + 1]), float(frac)
    if r[-1] == 0:
        return codes[-1], float(codes[-1])
    k = 0 if abs(r[0]) < abs(r[-1]) else len(codes) - 2
    frac = codes[k] + r[k] / (r[k] - r[k + 1]) * (codes[k + 1] - codes[k]) if r[k] != r[k + 1] else math.inf
    return (codes[0] if k == 0 else codes[-1]), float(frac)


# Steps in the path ratio smaller than this are numerical noise, not a rise
RISE_DB = 0.005
# The calibration's whole error budget: a rise that ends further below balance than this
# can't turn a search that errs within the budget onto a false crossing
RISE_WINDOW_DB = 0.6


def rises(ratios_db, window_db=math.inf):
    """Code steps over which |outp|/|outn| rises by more than RISE_DB to a ratio above
    -window_db: the CS path must gain on the CG path at every step up near balance, or
    the search can end on a false crossing."""
    codes = sorted(ratios_db)
    return sum(ratios_db[b] - ratios_db[a] > RISE_DB and ratios_db[b] > -window_db
               for a, b in zip(codes, codes[1:]))


def _header(env, netlist):
    return f""".include {env['header']}
.include {netlist}
.include {env['root']}/spice/lna_analog.spice
"""


def codes_deck(env, netlist):
    # KLU solves the RC netlist's operating points five times faster; it is kept out of .noise.
    lines = ["* rfcheck: path gains and input match at every code", _header(env, netlist),
             _amplifier(16, env["vdd"], "Vs src 0 dc 0 ac 1"), ".options klu", ".control", "set wr_singlescale",
             "set wr_vecnames"]
    for code in CODES:
        lines += [f"alter vc{k} dc = {env['vdd'] if code >> k & 1 else 0}" for k in range(5)]
        lines += [f"ac lin {BAND[2]} {BAND[0]} {BAND[1]}", f"wrdata rfcheck_c{code}.txt v(rfin) v(outp) v(outn)",
                  "destroy all"]
    return "\n".join(lines + [".endc", ".end", ""])


def noise_deck(env, netlist, code, name):
    lines = [f"* rfcheck: gain and noise at code {code}", _header(env, netlist),
             _amplifier(code, env["vdd"], "Vs src 0 dc 0 ac 1"), ".options sparse", ".control", "set wr_singlescale",
             "set wr_vecnames", "set filetype=ascii",
             "op", "let supply = -i(vdd)", f"echo \"supply_a $&supply\" > {name}_op.txt",
             f"echo \"outn_v $&v(outn)\" >> {name}_op.txt", f"echo \"outp_v $&v(outp)\" >> {name}_op.txt",
             f"echo \"dcs_v $&v(xdut.xcore.dcs)\" >> {name}_op.txt",
             f"ac lin {BAND[2]} {BAND[0]} {BAND[1]}", f"wrdata {name}_ac.txt v(rfin) v(outp) v(outn)"]
    for mhz in NOISE_MHZ:
        lines += [f"noise v(outp,outn) vs lin 1 {mhz}e6 {mhz}e6 1", f"write {name}_noise_{mhz}.raw all"]
    return "\n".join(lines + [".endc", ".end", ""])


def _noise(folder, name, mhz):
    """The device summary of one noise point, checked to be the noise densities at mhz."""
    plot, vectors = wave.read_raw(os.path.join(folder, f"{name}_noise_{mhz}.raw"))
    if plot != "Noise Spectral Density Curves":
        raise Failed(f"{name}_noise_{mhz}.raw holds {plot!r}, not the noise spectral densities")
    if round(float(vectors.get("frequency", [0])[0]) / 1e6) != mhz:
        raise Failed(f"{name}_noise_{mhz}.raw is not at {mhz} MHz")
    return vectors


def _ac(path):
    w = wave.read(path, names=["frequency", "v(rfin)", "v(outp)", "v(outn)"], complex=True)
    return rf.band(w["frequency"].real, w["v(rfin)"], w["v(outp)"], w["v(outn)"])


def measure(folder, env, netlist, reference, wires=True):
    """Figures of the RC netlist, and of the reference (C-only) netlist at the same code."""
    _run(folder, "rfcheck_codes", codes_deck(env, netlist), [f"rfcheck_c{c}.txt" for c in CODES], label="rfcheck")
    ratios, s11_worst = {}, {}
    for code in CODES:
        f, v_in, v_p, v_n = _ac(os.path.join(folder, f"rfcheck_c{code}.txt"))
        if abs(f[0] / F_BALANCE - 1) > 1e-6:
            raise Failed(f"rfcheck_c{code}.txt does not start at {F_BALANCE:g} Hz")
        ratios[code] = 20 * math.log10(abs(v_p[0]) / abs(v_n[0]))
        s11_worst[code] = float(rf.db(rf.s11(v_in)).max())
    code, frac = balance(ratios)
    worst_code = max(s11_worst, key=s11_worst.get)
    figures = {"balance_code": code, "balance_code_exact": frac, "balance_margin": min(code, 31 - code),
               "ratio_rises": rises(ratios, RISE_WINDOW_DB), "ratio_rises_all": rises(ratios),
               "s11_max_db": s11_worst[worst_code], "s11_worst_code": worst_code}

    for name, path in (("rfcheck", netlist), ("rfcheck_ref", reference)):
        outputs = [f"{name}_ac.txt"] + [f"{name}_noise_{mhz}.raw" for mhz in NOISE_MHZ]
        _run(folder, name, noise_deck(env, path, code, name), outputs, label="rfcheck")
    gain, nf, vectors = {}, {}, {}
    for name in ("rfcheck", "rfcheck_ref"):
        f, v_in, v_p, v_n = _ac(os.path.join(folder, f"{name}_ac.txt"))
        gain[name] = rf.gain_db(v_p, v_n, v_in)
        for mhz in NOISE_MHZ:
            vectors[name, mhz] = _noise(folder, name, mhz)
            nf[name, mhz] = noise.nf_db_noiseless_source(float(vectors[name, mhz]["inoise_spectrum"][0]))
    figures |= {"gain_min_db": float(gain["rfcheck"].min()), "gain_2g45_db": float(gain["rfcheck"][-1]),
                "nf_db": nf["rfcheck", 2450], "nf_0p4_db": nf["rfcheck", 400],
                "gain_min_conly_db": float(gain["rfcheck_ref"].min()), "nf_conly_db": nf["rfcheck_ref", 2450],
                "nf_0p4_conly_db": nf["rfcheck_ref", 400],
                "gain_loss_db": float(gain["rfcheck_ref"].min() - gain["rfcheck"].min()),
                "nf_wiring_db": nf["rfcheck", 2450] - nf["rfcheck_ref", 2450],
                "nf_0p4_wiring_db": nf["rfcheck", 400] - nf["rfcheck_ref", 400]}
    core = open(netlist).read()
    for mhz in NOISE_MHZ:
        shares = noise.device_split(vectors["rfcheck", mhz], "xdut", core)
        figures |= split(shares, "" if mhz == 2450 else "_0p4", wires)
    op = operating_point(os.path.join(folder, "rfcheck_op.txt"))
    figures |= {"power_mw": op["supply_a"] * env["vdd"] * 1e3, "outn_v": op["outn_v"], "outp_v": op["outp_v"],
                "dcs_v": op["dcs_v"]}
    return figures


GATE_NETS = ("gcs", "vbcg", "vcascg", "vcascs")


def split(shares, suffix, wires=True):
    """Figures of one noise split (noise.device_split): each group's part of F - 1, the
    wire resistors' share of F - 1 (also net by net), and the gate resistance's share. On
    the RC netlist (`wires`) the gates' own poly lies in the wiring of the four gate nets,
    which must be there; on a C-only netlist the added gate resistors must be there."""
    if wires and "wiring" not in shares["thermal"]:
        raise Failed("the noise split found no wire resistors in the RC netlist")
    if not wires and "gate" not in shares["thermal"]:
        raise Failed("the noise split found no gate resistors in the C-only netlist")
    excess = shares["excess"]
    wiring = shares.get("wiring", {})
    figures = {f"noise{suffix}_{group}": shares["thermal"][group] + shares["flicker"][group]
               for group in shares["thermal"]}
    figures[f"wiring_share{suffix}"] = sum(wiring.values()) / excess
    gate = sum(wiring.get(net, 0.0) for net in GATE_NETS) if wires else sum(shares["gate"].values())
    figures[f"gate_share{suffix}"] = gate / excess
    figures |= {f"wiring{suffix}_{net}": value / excess for net, value in wiring.items()}
    return figures


OP_NAMES = ("supply_a", "outn_v", "outp_v", "dcs_v")


def operating_point(path):
    """The `name value` lines that the noise deck echoes after its operating point."""
    try:
        values = wave.read_keyvalues(path)
    except ValueError as err:
        raise Failed(str(err)) from err
    missing = [name for name in OP_NAMES if name not in values]
    if missing:
        raise Failed(f"{path}: lacks {', '.join(missing)}")
    return values


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    env = {"header": os.environ.get("SIGNOFF_HEADER"), "netlist": os.environ.get("SIGNOFF_NETLIST"),
           "root": os.path.abspath("."), "vdd": os.environ.get("SIGNOFF_VDD"), "corner": os.environ.get("SIGNOFF_CORNER")}
    if not folder or not all(env.values()):
        print("rfcheck: SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_VDD and SIGNOFF_CORNER must be set",
              file=sys.stderr)
        return 1
    env["vdd"] = float(env["vdd"])
    print("rfcheck: " + " ".join(f"{k}={v}" for k, v in sorted(os.environ.items()) if k.startswith("SIGNOFF_")), flush=True)
    try:
        res = os.environ.get("SIGNOFF_RES")
        if res not in POLY_SHEET:
            raise Failed(f"SIGNOFF_RES is {res!r}, not one of {', '.join(POLY_SHEET)}")
        ends = read_gate_ends(os.path.join(env["root"], "build", "layout", "lna_core_gates.txt"))
        text, gates = gate_resistance(open(env["netlist"]).read(), ends, res)
        netlist = os.path.join(folder, "rfcheck_netlist.spice")
        with open(netlist, "w") as out:
            out.write(text)
        with open(os.path.join(folder, ".spiceinit"), "w") as out:
            out.write(SPICEINIT)
        merged = os.path.join(env["root"], "build", "layout", "lna_core_merged.spice")
        reference = os.path.join(folder, "rfcheck_reference.spice")
        with open(reference, "w") as out:
            out.write(swap_subckt(open(env["netlist"]).read(), open(merged).read()))
        figures = measure(folder, env, netlist, reference, wires="--no-wires" not in sys.argv[1:])
    except (Failed, ValueError, OSError) as err:
        print(f"rfcheck: {err}", file=sys.stderr)
        return 1
    figures |= gates
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
