"""Model characterisation and the model bench."""

import math
import os
import subprocess
import sys

import numpy as np

from . import noise, tone, twotone, wave

CODES = (0, 8, 16, 24, 31)
CODE_REF = 16
DAC_FIXED = 44.0        # fixed DAC units over the LSB's two: the CS bias is 44 + code LSBs
F_LOW, F_HIGH = 0.4e9, 2.45e9
RS = 50.0

# single-tone levels for the cubic terms, available power from 50 ohm
F_CUBIC = 2.4e9
CUBIC_DBM = (-30.0, -20.0)
CUBIC_PERIODS = 48

# Read the cubic terms with the two-tone bench's settling and solver settings: the bias
# moves for about 100 ns after the tone starts, and at ss_hot a 0.1% error in the gain
# change between the two levels moves IIP3 by about 0.8 dB. The step is held at
# CUBIC_STEP and reltol at 1e-4, so that the truncation error never shortens a step.
CUBIC_SETTLE = 125e-9
CUBIC_STEP = 20e-12
CUBIC_OPTIONS = "reltol=1e-4 klu"

# two tones of the IIP3 row
F1, F2 = 2.40e9, 2.41e9
TWOTONE_DBM = (-30.0, -25.0)
TWOTONE_SETTLE = 10e-9
TWOTONE_WINDOW = 100e-9

# .noise groups that sit on the CG side and reach outp, with the wiring nets and gate
# resistors of an RC netlist there; the rest reach outn
CG_GROUPS = ("cg", "cg_cascode", "r_cg", "r_x")
CG_WIRING_NETS = ("x", "vbcg", "vcascg", "dcg", "outp")

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


class Failed(Exception):
    """A characterisation or model run that did not give its figure."""


def emf_amplitude(p_dbm, rs=RS):
    """Peak EMF of a source that has p_dbm available into a matched load."""
    return 2.0 * math.sqrt(2.0 * rs * 1e-3 * 10 ** (p_dbm / 10))


def fit_pole(h_low, h_high, f_low=F_LOW, f_high=F_HIGH):
    """Low-frequency gain and pole (Hz) of a one-pole response through two magnitudes."""
    ratio = (abs(h_low) / abs(h_high)) ** 2
    x = (ratio - 1.0) / ((f_high ** 2) - ratio * (f_low ** 2))
    if not (ratio > 1.0 and x > 0):
        raise Failed(f"no one-pole fit: |H| {abs(h_low):.4g} at {f_low:g} Hz, {abs(h_high):.4g} at {f_high:g} Hz")
    return abs(h_low) * math.sqrt(1.0 + x * f_low ** 2), 1.0 / math.sqrt(x)


def fit_gm_law(codes, gains, code_ref=CODE_REF, dac_fixed=DAC_FIXED):
    """Gain at code_ref and exponent n of gain = a (I/I_ref)^n, I = dac_fixed + code, by
    least squares in log-log."""
    x = np.log((dac_fixed + np.asarray(codes, float)) / (dac_fixed + code_ref))
    y = np.log(np.asarray(gains, float))
    if x.size < 2 or not np.all(np.isfinite(y)):
        raise Failed("the gm law needs two or more positive gains")
    n, log_a = np.polyfit(x, y, 1)
    return float(math.exp(log_a)), float(n)


def balance_code(params, f=F_LOW):
    """The trim code, unrounded, whose CS path amplitude equals the CG path's at f (the
    calibration tone): both paths through their poles."""
    cg = params["rcg"] * params["g1"] / math.hypot(1.0, f / params["fcg"])
    cs = params["acs"] / math.hypot(1.0, f / params["fcs"])
    return (params["dac_fixed"] + params["code_ref"]) * (cg / cs) ** (1.0 / params["gm_law"]) - params["dac_fixed"]


def cubic(low, high, v_low, v_high):
    """Cubic coefficient a3 of y = a1 v + a3 v^3 from describing-function values y/v at two
    input amplitudes: y/v = a1 + 0.75 a3 |v|^2."""
    return (high - low) / (0.75 * (abs(v_high) ** 2 - abs(v_low) ** 2))


def _relative_cubic(low, high, v_low, v_high):
    """a3/a1 of a path, along the phase of its linear gain: the pole after the cubic
    scales both alike."""
    a3 = cubic(low, high, v_low, v_high)
    return (a3 / (low - 0.75 * a3 * abs(v_low) ** 2)).real


def iip3_dbm(p_in_dbm, fund, im3):
    """IIP3 from one level: P_in + 20 log10(fund/im3) / 2."""
    if not (fund > 0 and im3 > 0):
        raise Failed(f"fundamental {fund:g} and IM3 {im3:g} must be positive")
    return p_in_dbm + 10.0 * math.log10(fund / im3)


def fit(ac, tran, noise_split):
    """Model parameters from the block runs.

    ac:    {code: {f: (v_rfin, v_outp, v_outn)}} at F_LOW and F_HIGH, source EMF 1 V;
    tran:  [(v_emf, v_rfin, v_outp, v_outn)] phasors at F_CUBIC at the two levels, at the
           code of the noise run;
    noise_split: (total output noise density V^2/Hz, share of it from the CG groups)."""
    g_low, c_high, cg, cs = [], [], [], {}
    for code, points in sorted(ac.items()):
        y = {}
        for f, (v_in, v_p, v_n) in points.items():
            y[f] = (1.0 - v_in) / RS / v_in
        g_low.append(y[F_LOW].real)
        c_high.append(y[F_HIGH].imag / (2 * math.pi * F_HIGH))
        h_p = {f: v_p / v_in for f, (v_in, v_p, v_n) in points.items()}
        h_n = {f: -v_n / v_in for f, (v_in, v_p, v_n) in points.items()}
        cg.append(fit_pole(h_p[F_LOW], h_p[F_HIGH]))
        cs[code] = fit_pole(h_n[F_LOW], h_n[F_HIGH])
    g1 = float(np.mean(g_low))
    a_cg = float(np.mean([a for a, _ in cg]))
    acs, gm_law = fit_gm_law(list(cs), [a for a, _ in cs.values()])
    params = {"g1": g1, "cin": float(np.mean(c_high)), "rcg": a_cg / g1,
              "fcg": float(np.mean([p for _, p in cg])), "acs": acs, "gm_law": gm_law,
              "fcs": float(np.mean([p for _, p in cs.values()])), "code_ref": float(CODE_REF),
              "dac_fixed": DAC_FIXED}

    # cubic terms from the two levels
    (e1, v1, p1, n1), (e2, v2, p2, n2) = tran
    y1, y2 = (e1 - v1) / RS / v1, (e2 - v2) / RS / v2
    params["g3"] = float(cubic(y1, y2, v1, v2).real)
    rel_p = _relative_cubic(p1 / v1, p2 / v2, v1, v2)
    rel_n = _relative_cubic(n1 / v1, n2 / v2, v1, v2)
    params["b3cg"] = float(rel_p * a_cg - params["rcg"] * params["g3"])
    params["a3cs"] = float(rel_n * acs)

    # white noise of each path
    total, cg_share = noise_split
    params["ncg"] = math.sqrt(total * cg_share)
    params["ncs"] = math.sqrt(total * (1.0 - cg_share))
    return params


def _run(folder, name, text, outputs, minutes=20, label="model"):
    """Write deck `name` in `folder`, run ngspice there, and check that it wrote `outputs`."""
    path = os.path.join(folder, name + ".sp")
    with open(path, "w") as out:
        out.write(text)
    for output in outputs:
        if os.path.exists(os.path.join(folder, output)):
            os.remove(os.path.join(folder, output))
    print(f"{label}: running {name}", flush=True)
    try:
        result = subprocess.run(["ngspice", "-b", name + ".sp"], cwd=folder, capture_output=True, text=True, errors="replace",
                                timeout=minutes * 60)
    except subprocess.TimeoutExpired as err:
        raise Failed(f"{name}: ngspice ran past {minutes} minutes") from err
    with open(os.path.join(folder, name + ".log"), "w") as log:
        log.write(result.stdout + result.stderr)
    errors = [line for line in (result.stdout + result.stderr).split("\n") if line.lower().startswith("error")]
    missing = [o for o in outputs if not os.path.exists(os.path.join(folder, o))]
    if result.returncode != 0 or errors or missing:
        raise Failed(f"{name}: ngspice exit {result.returncode}, {errors[:3]}, missing {missing} (see {name}.log)")


def _amplifier(code, vdd, source):
    """lna_analog held after calibration at `code`, driven from `source` through 50 ohm."""
    bits = "\n".join(f"Vc{k} c{k} 0 {vdd if code >> k & 1 else 0}" for k in range(5))
    return f"""Vdd vdd 0 {vdd}
Iref vdd iref 10u
Ven en 0 {vdd}
{bits}
Vos3 os3 0 {vdd}
Vos2 os2 0 0
Voff off 0 0
{source}
Rs src rfin 50 noisy=0
Xdut vdd 0 rfin outp outn iref en c4 c3 c2 c1 c0 os3 os2 os2 os2 os2 os2 off off off off cmpo lna_analog
Cloadp outp 0 200f
Cloadn outn 0 200f
Ccmpo cmpo 0 3f
"""


def _header(env):
    return f""".include {env['header']}
.include {env['netlist']}
.include {env['root']}/spice/lna_analog.spice
"""


def characterise(folder, env):
    """Run the block simulations at the corner and return (parameters, transistor figures)."""
    vdd = env["vdd"]

    # path gains at each code
    ac = {}
    decks = []
    for code in CODES:
        decks.append(f"* code {code}\n" + _header(env) + _amplifier(code, vdd, "Vs src 0 dc 0 ac 1") + f"""
.control
set wr_singlescale
set wr_vecnames
op
ac lin 42 {F_LOW} {F_HIGH}
wrdata model_ac_c{code}.txt v(rfin) v(outp) v(outn)
.endc
.end
""")
    for code, text in zip(CODES, decks):
        _run(folder, f"model_ac_c{code}", text, [f"model_ac_c{code}.txt"])
        ac[code] = _ac_points(os.path.join(folder, f"model_ac_c{code}.txt"))

    # balance code of the fitted gains
    pre = fit(ac, _unit_tran(), (1.0, 0.5))
    exact = balance_code(pre)
    code = min(31, max(0, int(round(exact))))

    # gain and noise at that code
    text = f"* code {code}\n" + _header(env) + _amplifier(code, vdd, "Vs src 0 dc 0 ac 1") + f"""
.options sparse
.control
set wr_singlescale
set wr_vecnames
set filetype=ascii
ac lin 1 {F_HIGH} {F_HIGH}
wrdata model_gain.txt v(rfin) v(outp) v(outn)
noise v(outp,outn) vs lin 1 {F_HIGH} {F_HIGH} 1
write model_noise.raw all
.endc
.end
"""
    _run(folder, "model_code", text, ["model_gain.txt", "model_noise.raw"])

    # cubic terms at that code, each level from the operating point
    amplitudes = [emf_amplitude(p) for p in CUBIC_DBM]
    t_stop = CUBIC_SETTLE + CUBIC_PERIODS / F_CUBIC + 2 * CUBIC_STEP
    text = f"* code {code}, one tone\n" + _header(env) + _amplifier(code, vdd, f"Vs src 0 sin(0 {amplitudes[0]} {F_CUBIC})") + f"""
.options {CUBIC_OPTIONS}
.save v(src) v(rfin) v(outp) v(outn)
.control
set wr_singlescale
set wr_vecnames
tran {CUBIC_STEP} {t_stop} {CUBIC_SETTLE - 1e-9} {CUBIC_STEP}
wrdata model_tran1.txt v(src) v(rfin) v(outp) v(outn)
alter @vs[sin] = [ 0 {amplitudes[1]} {F_CUBIC} ]
tran {CUBIC_STEP} {t_stop} {CUBIC_SETTLE - 1e-9} {CUBIC_STEP}
wrdata model_tran2.txt v(src) v(rfin) v(outp) v(outn)
.endc
.end
"""
    _run(folder, "model_cubic", text, ["model_tran1.txt", "model_tran2.txt"])
    tran = [_tran_phasors(os.path.join(folder, f"model_tran{k}.txt")) for k in (1, 2)]
    plot, vectors = wave.read_raw(os.path.join(folder, "model_noise.raw"))
    if plot != "Noise Spectral Density Curves":
        raise Failed(f"model_noise.raw holds {plot!r}, not the noise spectral densities")
    split = noise.device_split(vectors, "xdut", noise.deck_text(env["netlist"]))
    excess = sum(split["thermal"].values()) + sum(split["flicker"].values())
    cg = sum(split[part][g] for g in CG_GROUPS for part in ("thermal", "flicker"))
    cg += sum(split["wiring"].get(net, 0.0) for net in CG_WIRING_NETS)
    cg += sum(split["gate"].get(served, 0.0) for served in ("cg", "cg_cascode"))
    total = float(vectors["onoise_spectrum"][0]) ** 2
    params = fit(ac, tran, (total, cg / excess))
    w = wave.read(os.path.join(folder, "model_gain.txt"), names=["frequency", "v(rfin)", "v(outp)", "v(outn)"],
                  complex=True)
    v_in, v_p, v_n = w["v(rfin)"][0], w["v(outp)"][0], w["v(outn)"][0]
    figures = {"code": code, "balance_code": exact, "transistor_gain_db": 20 * math.log10(abs(v_p - v_n) / abs(v_in)),
               "transistor_nf_db": noise.nf_db_noiseless_source(float(vectors["inoise_spectrum"][0]))}
    return params, figures


def _unit_tran():
    """Stand-in levels with no cubic term, for the first fit (only its gains are used)."""
    return [(2.0, 1.0, 1.0, -1.0), (4.0, 2.0, 2.0, -2.0)]


def _ac_points(path):
    w = wave.read(path, names=["frequency", "v(rfin)", "v(outp)", "v(outn)"], complex=True)
    points = {}
    for i, f in enumerate(w["frequency"].real):
        for target in (F_LOW, F_HIGH):
            if abs(f / target - 1) < 1e-6:
                points[target] = (w["v(rfin)"][i], w["v(outp)"][i], w["v(outn)"][i])
    if len(points) != 2:
        raise Failed(f"{path}: no points at {F_LOW:g} and {F_HIGH:g} Hz")
    return points


def _tran_phasors(path):
    """Phasors of v(src), v(rfin), v(outp), v(outn) at F_CUBIC over CUBIC_PERIODS after the settling."""
    w = wave.read(path, names=["time", "v(src)", "v(rfin)", "v(outp)", "v(outn)"], complex=False)
    start = CUBIC_SETTLE
    return tuple(tone.phasor(w["time"], w[name], F_CUBIC, start, CUBIC_PERIODS)
                 for name in ("v(src)", "v(rfin)", "v(outp)", "v(outn)"))


def model_card(params, vdd, name="hl"):
    values = " ".join(f"{k}={v:.8g}" for k, v in sorted(params.items()))
    return f".model {name} hydrant_lna vdd={vdd} {values}"


def run_model(folder, env, params, code):
    """Gain, NF and IIP3 of the Verilog-A model at `code`."""
    vdd = env["vdd"]
    bits = "\n".join(f"Vc{k} c{k} 0 {vdd if code >> k & 1 else 0}" for k in range(5))
    amplitude = emf_amplitude(TWOTONE_DBM[0])
    step = 1.0 / F2 / 50
    t_stop = TWOTONE_SETTLE + TWOTONE_WINDOW + 2 * step
    text = f"""* model at code {code}
{model_card(params, vdd)}
Vs src1 0 dc 0 ac 1 sin(0 {amplitude} {F1})
Vs2 src src1 sin(0 {amplitude} {F2})
Rs src rfin 50 noisy=0
N1 rfin outp outn c4 c3 c2 c1 c0 o5 o4 o3 o2 o1 o0 clamp detp detn cmp 0 hl
{bits}
Vo5 o5 0 {vdd}
Vo4 o4 0 0
Vo3 o3 0 0
Vo2 o2 0 0
Vo1 o1 0 0
Vo0 o0 0 0
Vclamp clamp 0 0
.control
pre_osdi {env['osdi']}
set wr_singlescale
set wr_vecnames
ac lin 1 {F_HIGH} {F_HIGH}
wrdata model_va_gain.txt v(rfin) v(outp) v(outn)
noise v(outp,outn) vs lin 1 {F_HIGH} {F_HIGH}
wrdata model_va_noise.txt inoise_spectrum
tran {step} {t_stop} 0 {step}
wrdata model_va_tone1.txt v(rfin) v(outp) v(outn)
alter @vs[sin] = [ 0 {emf_amplitude(TWOTONE_DBM[1])} {F1} ]
alter @vs2[sin] = [ 0 {emf_amplitude(TWOTONE_DBM[1])} {F2} ]
tran {step} {t_stop} 0 {step}
wrdata model_va_tone2.txt v(rfin) v(outp) v(outn)
.endc
.end
"""
    _run(folder, "model_va", text, ["model_va_gain.txt", "model_va_noise.txt", "model_va_tone1.txt",
                                    "model_va_tone2.txt"])
    w = wave.read(os.path.join(folder, "model_va_gain.txt"), names=["frequency", "v(rfin)", "v(outp)", "v(outn)"],
                  complex=True)
    gain = 20 * math.log10(abs(w["v(outp)"][0] - w["v(outn)"][0]) / abs(w["v(rfin)"][0]))
    nz = wave.read(os.path.join(folder, "model_va_noise.txt"), names=["frequency", "inoise_spectrum"], complex=False)
    figures = {"gain_db": gain, "nf_db": noise.nf_db_noiseless_source(float(nz["inoise_spectrum"][0]))}
    for k, p_dbm in enumerate(TWOTONE_DBM, start=1):
        fund, im3, figures[f"iip3_{k}_dbm"] = _two_tone(os.path.join(folder, f"model_va_tone{k}.txt"), p_dbm)
        figures[f"im3_{k}_dbc"] = 20 * math.log10(im3 / fund)
    return figures


SWEEP_CODES = tuple(range(32))
SWEEP_DBM = (-45.0, -40.0, -35.0, -30.0, -25.0, -20.0, -15.0)


def _model_deck(card, vdd, osdi, runs):
    """One deck of the Verilog-A model: for each (name, code, p_dbm) a two-tone transient and
    an .ac point, written to NAME_tone.txt and NAME_ac.txt."""
    lines = [f"* model sweep", card, f"Vs src1 0 dc 0 ac 1 sin(0 0 {F1})", f"Vs2 src src1 sin(0 0 {F2})",
             "Rs src rfin 50 noisy=0",
             "N1 rfin outp outn c4 c3 c2 c1 c0 o5 o4 o3 o2 o1 o0 clamp detp detn cmp 0 hl"]
    lines += [f"Vc{k} c{k} 0 0" for k in range(5)]
    lines += [f"Vo5 o5 0 {vdd}", "Vo4 o4 0 0", "Vo3 o3 0 0", "Vo2 o2 0 0", "Vo1 o1 0 0", "Vo0 o0 0 0", "Vclamp clamp 0 0"]
    step = 1.0 / F2 / 50
    t_stop = TWOTONE_SETTLE + TWOTONE_WINDOW + 2 * step
    lines += [".control", f"pre_osdi {osdi}", "set wr_singlescale", "set wr_vecnames"]
    for name, code, p_dbm in runs:
        amplitude = emf_amplitude(p_dbm)
        lines += [f"alter vc{k} dc = {vdd if code >> k & 1 else 0}" for k in range(5)]
        lines += [f"alter @vs[sin] = [ 0 {amplitude} {F1} ]", f"alter @vs2[sin] = [ 0 {amplitude} {F2} ]",
                  f"ac lin 1 {F_HIGH} {F_HIGH}", f"wrdata {name}_ac.txt v(rfin) v(outp) v(outn)",
                  f"tran {step} {t_stop} 0 {step}", f"wrdata {name}_tone.txt v(outp) v(outn)", "destroy all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def _two_tone(path, p_dbm):
    """Fundamental and IM3 (worse side) of the differential output, and the IIP3 they give."""
    tw = wave.read(path, names=["time", "v(outp)", "v(outn)"], complex=False)
    out = twotone.im3(tw["time"], tw["v(outp)"] - tw["v(outn)"], F1, F2, TWOTONE_SETTLE,
                      TWOTONE_SETTLE + TWOTONE_WINDOW)
    return out["fund"], out["im3"], iip3_dbm(p_dbm, out["fund"], out["im3"])


def sweep(folders, out_csv):
    """IIP3 and gain of the model against trim code and input level, at each corner whose
    model bench folder (with model_card.spice and command.log) is given."""
    rows = []
    for folder in folders:
        corner = os.path.basename(os.path.normpath(folder))
        card_path = os.path.join(folder, "model_card.spice")
        try:
            card = open(card_path).read().strip()
            vdd = float(card.split("vdd=")[1].split()[0])
            figures = _keyvalues(os.path.join(folder, "command.log"))
            code = int(figures["code"])
        except (OSError, IndexError, KeyError, ValueError) as err:
            rows.append({"corner": corner, "kind": "failed", "code": "", "p_dbm": "", "gain_db": "", "iip3_dbm": "",
                         "fund_dbv": "", "im3_dbv": "", "note": f"no model card or code: {err}"})
            continue
        runs = [(f"code{c}", c, TWOTONE_DBM[0]) for c in SWEEP_CODES]
        runs += [(f"level{k}", code, p) for k, p in enumerate(SWEEP_DBM)]
        try:
            _run(folder, "model_sweep", _model_deck(card, vdd, os.path.join(os.path.abspath("."), "build", "model",
                                                                             "hydrant_lna.osdi"), runs),
                 [f"{name}_tone.txt" for name, _, _ in runs], minutes=60)
        except Failed as err:
            rows.append({"corner": corner, "kind": "failed", "code": code, "p_dbm": "", "gain_db": "", "iip3_dbm": "",
                         "fund_dbv": "", "im3_dbv": "", "note": str(err)})
            continue
        for name, c, p_dbm in runs:
            w = wave.read(os.path.join(folder, f"{name}_ac.txt"), names=["frequency", "v(rfin)", "v(outp)", "v(outn)"],
                          complex=True)
            gain = 20 * math.log10(abs(w["v(outp)"][0] - w["v(outn)"][0]) / abs(w["v(rfin)"][0]))
            fund, im3, iip3 = _two_tone(os.path.join(folder, f"{name}_tone.txt"), p_dbm)
            rows.append({"corner": corner, "kind": name.rstrip("0123456789"), "code": c, "p_dbm": p_dbm,
                         "gain_db": round(gain, 4), "iip3_dbm": round(iip3, 3), "fund_dbv": round(20 * math.log10(fund), 3),
                         "im3_dbv": round(20 * math.log10(im3), 3), "note": "balance code" if c == code else ""})
    with open(out_csv, "w") as out:
        names = list(rows[0]) if rows else ["corner"]
        out.write(",".join(names) + "\n")
        for row in rows:
            out.write(",".join(str(row[n]) for n in names) + "\n")
    return rows


def record(csv_path, command, commit):
    """The sweep as a markdown record: IIP3 and gain against trim code, and the output
    fundamental and IM3 against input level at the balance code, at each corner."""
    rows = [line.split(",") for line in open(csv_path).read().strip().split("\n")]
    names, rows = rows[0], [dict(zip(rows[0], r)) for r in rows[1:]]
    corners = list(dict.fromkeys(r["corner"] for r in rows))
    lines = ["# Model sweep: IIP3 and gain against trim code and input level", "",
             f"Made by `{command}` at commit {commit}. Each corner's model comes from that corner's `model` bench",
             "(block runs on the extracted core with the rest on schematic). Tones at 2.40 and 2.41 GHz through",
             "50 ohm; the input level is the available power of each tone; gain is at 2.45 GHz. The model's",
             "paths are cubic fits from two levels at -30 and -20 dBm, so the level sweep stops at -15 dBm,",
             "short of compression, where a cubic no longer describes the transistors.", ""]
    failed = [r for r in rows if r["kind"] == "failed"]
    for r in failed:
        lines.append(f"- {r['corner']}: failed, {r['note']}")
    if failed:
        lines.append("")
    good = [c for c in corners if c not in {r["corner"] for r in failed}]
    codes = [r for r in rows if r["kind"] == "code"]
    lines += ["## Against trim code (-30 dBm a tone)", "",
              "| Code | " + " | ".join(f"{c} IIP3 (dBm) | {c} gain (dB)" for c in good) + " |",
              "|---|" + "---|---|" * len(good)]
    for code in sorted({int(r["code"]) for r in codes}):
        cells = []
        for c in good:
            r = next(x for x in codes if x["corner"] == c and int(x["code"]) == code)
            mark = " (balance)" if r["note"] else ""
            cells += [f"{float(r['iip3_dbm']):.2f}{mark}", f"{float(r['gain_db']):.2f}"]
        lines.append(f"| {code} | " + " | ".join(cells) + " |")
    lines += ["", "## Against input level at the balance code", "",
              "| Corner | Code | Level (dBm) | Fundamental (dBV) | IM3 (dBV) | IIP3 (dBm) |", "|---|---|---|---|---|---|"]
    for r in rows:
        if r["kind"] == "level":
            lines.append(f"| {r['corner']} | {r['code']} | {float(r['p_dbm']):.0f} | {float(r['fund_dbv']):.2f} | "
                         f"{float(r['im3_dbv']):.2f} | {float(r['iip3_dbm']):.2f} |")
    lines += ["", "## Summary", ""]
    for c in good:
        at = [r for r in codes if r["corner"] == c]
        worst = min(at, key=lambda r: float(r["iip3_dbm"]))
        balance = next(r for r in at if r["note"])
        lines.append(f"- {c}: balance code {balance['code']}, IIP3 {float(balance['iip3_dbm']):.2f} dBm there; "
                     f"least {float(worst['iip3_dbm']):.2f} dBm at code {worst['code']}.")
    return "\n".join(lines) + "\n"


def _keyvalues(path):
    """`name = number` lines of a bench's output."""
    values = {}
    for line in open(path).read().split("\n"):
        parts = line.split()
        if len(parts) == 3 and parts[1] == "=":
            values[parts[0]] = float(parts[2])
    return values


def main():
    if len(sys.argv) > 1 and sys.argv[1] == "sweep":
        if len(sys.argv) < 4:
            print("usage: python3 -m hydrant.model sweep OUT.csv MODEL_FOLDER...", file=sys.stderr)
            return 2
        rows = sweep(sys.argv[3:], sys.argv[2])
        failed = [r for r in rows if r["kind"] == "failed"]
        for row in failed:
            print(f"model sweep: {row['corner']} failed: {row['note']}", file=sys.stderr)
        print(f"model sweep: {len(rows) - len(failed)} points, {len(failed)} corners failed, in {sys.argv[2]}")
        return 1 if failed or not rows else 0
    if len(sys.argv) == 5 and sys.argv[1] == "record":
        print(record(sys.argv[2], sys.argv[3], sys.argv[4]), end="")
        return 0
    folder = os.environ.get("SIGNOFF_DIR")
    env = {"header": os.environ.get("SIGNOFF_HEADER"), "netlist": os.environ.get("SIGNOFF_NETLIST"),
           "root": os.path.abspath("."), "vdd": os.environ.get("SIGNOFF_VDD")}
    if not folder or not all(env.values()):
        print("model: SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_VDD must be set", file=sys.stderr)
        return 1
    env["vdd"] = float(env["vdd"])
    env["osdi"] = os.path.join(env["root"], "build", "model", "hydrant_lna.osdi")
    try:
        if not os.path.exists(env["osdi"]):
            raise Failed(f"{env['osdi']} is missing (make model)")
        with open(os.path.join(folder, ".spiceinit"), "w") as out:
            out.write(SPICEINIT)
        params, transistors = characterise(folder, env)
        with open(os.path.join(folder, "model_card.spice"), "w") as out:
            out.write(model_card(params, env["vdd"]) + "\n")
        model = run_model(folder, env, params, transistors["code"])
    except (Failed, ValueError) as err:
        print(f"model: {err}", file=sys.stderr)
        return 1
    figures = {"code": transistors["code"], "balance_code": transistors["balance_code"], "gain_db": model["gain_db"],
               "transistor_gain_db": transistors["transistor_gain_db"],
               "gain_error_db": abs(model["gain_db"] - transistors["transistor_gain_db"]),
               "iip3_dbm": model["iip3_1_dbm"], "iip3_high_dbm": model["iip3_2_dbm"],
               "im3_dbc": model["im3_1_dbc"], "nf_db": model["nf_db"], "transistor_nf_db": transistors["transistor_nf_db"]}
    figures |= {f"param_{k}": v for k, v in params.items()}
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
