"""Figures of the hydrant-lna benches from what their decks wrote.

    python3 -m hydrant cal DIR    calibration transient: cal_time_us, gain_db, imbalance_db,
                                  imbalance_before_db, power_mw, code, code_margin; the held
                                  difference at each comparator strobe and the offset trim code
    python3 -m hydrant s11 DIR    input match at codes 0, 16, 31: s11_max_db, its code, the
                                  capacitance at X; a Touchstone file of S11 and S21 at code 16
    python3 -m hydrant rf DIR     after calibration: gain_min_db, nf_db, nf_0p4_db, and the
                                  noise-factor budget beside the .noise result

DIR is the run folder ($SIGNOFF_DIR). Each command prints `name = number` lines and exits
non-zero, saying why, when an input is missing or garbled or a figure can't be made (a
done that never rises among them): a figure that can't be made is never printed as 0.
"""

import argparse
import math
import os
import sys

import numpy as np

from . import noise, rf, tone, wave

F_TONE = 400e6          # calibration tone, Hz
AFTER_DONE = 200e-9     # after-done figures start this long after done rises (design review DR6)
BEFORE_START = 350e-9   # the reset-code window starts this long after en (start and zero phases: code 10000)
BEFORE_PERIODS = 100    # 250 ns at 400 MHz, inside the zero phase
MIN_PERIODS = 100       # least after-done window


class Failed(Exception):
    """A figure that can't be made."""


def _vdd():
    text = os.environ.get("SIGNOFF_VDD")
    if text is None:
        raise Failed("SIGNOFF_VDD is not set: the supply of the corner is unknown")
    return float(text)


def _mean(t, v, t0, t1):
    """Time-weighted mean of v over [t0, t1] (trapezoid rule on the simulator's points)."""
    keep = (t >= t0) & (t <= t1)
    if keep.sum() < 2:
        raise Failed(f"no points between {t0:g} s and {t1:g} s")
    return np.trapezoid(v[keep], t[keep]) / (t[keep][-1] - t[keep][0])


def _word(w, name, width, t, at, vdd):
    """The binary word whose bit k is the waveform name.format(k) above vdd/2 at time `at`."""
    return sum(int(np.interp(at, t, w[name.format(k)]) > vdd / 2) << k for k in range(width))


ZERO_STROBES, TRIM_STROBES, OS_BITS = 6, 5, 6


def _rises(t, v, level, after=0.0):
    """Every rising crossing of level at or after `after`, in order."""
    edges = []
    while (edge := tone.crossing(t, v, level, rising=True, after=after)) is not None:
        edges.append(edge)
        after = edge + 1e-9
    return edges


def cal(folder):
    """Figures of the last calibration in the transient (benches/cal.sp writes cal.txt).

    Only what follows the last rising edge of en counts: a run that drops en mid-calibration
    is measured on the calibration that the last rise starts."""
    vdd = _vdd()
    names = ["time", "v(rfin)", "v(outp)", "v(outn)", "v(en)", "v(done)", "i(vdd)", "v(xdut.xa.holdp)", "v(xdut.xa.holdn)",
             "v(xdut.cmp_clk)"] + [f"v(code{k})" for k in range(5)] + [f"v(xdut.os{k})" for k in range(OS_BITS)]
    w = wave.read(os.path.join(folder, "cal.txt"), names=names, complex=False)
    t = w["time"]
    en_rises = _rises(t, w["v(en)"], vdd / 2)
    if not en_rises:
        raise Failed("en never rises")
    t_en = en_rises[-1]
    t_done = tone.crossing(t, w["v(done)"], vdd / 2, rising=True, after=t_en)
    if t_done is None:
        raise Failed("done never rises after the last rise of en: the calibration did not finish")
    start = t_done + AFTER_DONE
    periods = int((t[-1] - start) * F_TONE) - 1
    if periods < MIN_PERIODS:
        raise Failed(f"only {periods} tone periods after done + 200 ns; the run must last longer")
    p = tone.phasor(t, w["v(outp)"], F_TONE, start, periods)
    n = tone.phasor(t, w["v(outn)"], F_TONE, start, periods)
    d = tone.phasor(t, w["v(outp)"] - w["v(outn)"], F_TONE, start, periods)
    a_in = tone.phasor(t, w["v(rfin)"], F_TONE, start, periods)
    before = t_en + BEFORE_START
    pb = tone.phasor(t, w["v(outp)"], F_TONE, before, BEFORE_PERIODS)
    nb = tone.phasor(t, w["v(outn)"], F_TONE, before, BEFORE_PERIODS)
    end = start + periods / F_TONE
    power = -_mean(t, w["i(vdd)"], start, end) * vdd
    code = _word(w, "v(code{})", 5, t, start, vdd)
    figures = {
        "cal_time_us": (t_done - t_en) * 1e6,
        "gain_db": tone.gain_db(abs(d), abs(a_in)),
        "imbalance_db": tone.imbalance_db(abs(p), abs(n)),
        "imbalance_before_db": tone.imbalance_db(abs(pb), abs(nb)),
        "amp_outp_mv": abs(p) * 1e3,
        "amp_outn_mv": abs(n) * 1e3,
        "power_mw": power * 1e3,
        "code": code,
        "code_margin": min(code, 31 - code),
    }
    return figures | strobes(w, vdd, t_en, t_done, start)


def strobes(w, vdd, t_en, t_done, t_after):
    """The held difference v(holdp) - v(holdn) at each comparator strobe (rising edge of
    cmp_clk) between the last rise of en and done, and the offset trim code after done.

    The first six strobes are the zeroing phase (gates clamped, no signal), the last five
    the trim bits 4 to 0 with the tone. Any other count fails. residue_mv is the last trim
    strobe's difference less the last zero strobe's: what the search ends on, referred to
    the zeroed offset."""
    t, clk = w["time"], w["v(xdut.cmp_clk)"]
    diff = w["v(xdut.xa.holdp)"] - w["v(xdut.xa.holdn)"]
    edges = [edge for edge in _rises(t, clk, vdd / 2, after=t_en) if edge < t_done]
    if len(edges) != ZERO_STROBES + TRIM_STROBES:
        raise Failed(f"{len(edges)} comparator strobes after en, not {ZERO_STROBES + TRIM_STROBES}")
    held = [float(np.interp(edge, t, diff)) * 1e3 for edge in edges]
    figures = {f"zero_diff_mv_{k + 1}": held[k] for k in range(ZERO_STROBES)}
    figures |= {f"trim_diff_mv_b{4 - k}": held[ZERO_STROBES + k] for k in range(TRIM_STROBES)}
    figures["residue_mv"] = held[-1] - held[ZERO_STROBES - 1]
    figures["os_code"] = _word(w, "v(xdut.os{})", OS_BITS, t, t_after, vdd)
    figures["os_margin"] = min(figures["os_code"], 2 ** OS_BITS - 1 - figures["os_code"])
    return figures


S11_CODES = (0, 16, 31)


def s11(folder):
    """S11 over 0.4-2.45 GHz at codes 0, 16, 31 (benches/s11.sp writes s11_cN)."""
    cases, cx = {}, {}
    names = ["frequency", "v(rfin)", "v(xdut.x)", "v(outp)", "v(outn)"]
    for code in S11_CODES:
        w = wave.read(os.path.join(folder, f"s11_c{code}"), names=names, complex=True)
        f, v_in, v_x, v_p, v_n = rf.band(w["frequency"].real, w["v(rfin)"], w["v(xdut.x)"], w["v(outp)"], w["v(outn)"])
        cases[f"code {code}"] = {"s11_db": rf.db(rf.s11(v_in))}
        # Capacitance at X: the source current (EMF 1 through 50 ohm) flows through Cin into X,
        # so Y_x = i / v_x; it counts Cin's bottom-plate estimate at rfin too (a few percent).
        y_x = (1 - v_in) / 50.0 / v_x
        cx[code] = float(y_x[-1].imag / (2 * math.pi * f[-1]))
        if code == 16:
            rf.touchstone(os.path.join(folder, "hydrant_lna_code16.s2p"), f, rf.s11(v_in), rf.s21(v_p, v_n))
    name, worst = rf.worst(cases, "s11_db", pick=max)
    return {"s11_max_db": worst, "s11_worst_code": int(name.split()[1]), "cx_max_ff": max(cx.values()) * 1e15}


RF_OP = ("v_vdd", "v_outp", "v_outn", "v_x")
# signoff's name for the deck that it ran in the run folder; it includes the cells simulated
RUN_DECK = "run.sp"

# Budget constants of the kit and the drawn core. GAMMA_CS and GAMMA_CG are the channel-noise
# factors referred to the effective transconductance at the pins; the CS flicker noise is
# FLICKER_CS = (FLICKER_CORNER_HZ / f)^FLICKER_SLOPE of its channel noise. All three come from
# a per-device .noise of the CS and CG at typical (rf bench, first cut).
GAMMA_CS = 1.6
GAMMA_CG = 1.6
FLICKER_CORNER_HZ = 140e6
FLICKER_SLOPE = 0.84
# gm over gm + gmb of the CG (operating point, typical): the budget's CG noise uses gm alone.
GM_SHARE_CG = 0.89
# R_B carries no DC current, so it is scaled from its drawn value as R_X moves from its own.
R_B_DRAWN, R_X_DRAWN = 5440.0, 367.8
# CS gate resistance estimate: poly ~48 ohm/sq, 2 um x 0.15 um fingers contacted at one end.
CS_FINGERS = 160
RG_CS = 48.0 * (2 / 0.15) / 3 / CS_FINGERS


def _pin_value(folder, name, vectors):
    """The one complex point of each of `vectors` in rf bench file `name`."""
    w = wave.read(os.path.join(folder, name), names=["frequency", *vectors], complex=True)
    if w["frequency"].size != 1:
        raise Failed(f"{name} holds {w['frequency'].size} points, not 1")
    return [complex(w[v][0]) for v in vectors]


def pin_figures(folder):
    """gmt, gm_CS, the CS gate coupling and the resistances of the budget, from small-signal
    quantities at lna_core's pins (benches/rf.sp): R_CG and R_CS from the output impedance
    at 1 MHz with the source off, gmt from outp/v(x) over R_CG and gm_CS from outn/v(gcs)
    over R_CS at 100 MHz, R_X from V(x) over the CG current (vdd - V(outp))/R_CG."""
    op = wave.read_keyvalues(os.path.join(folder, "rf_op.txt"))
    missing = [name for name in RF_OP if name not in op]
    if missing:
        raise Failed(f"rf_op.txt lacks {', '.join(missing)}")
    (z_cg,) = _pin_value(folder, "rf_rcg.txt", ["v(outp2)"])
    (z_cs,) = _pin_value(folder, "rf_rcs.txt", ["v(outn2)"])
    v_x, v_g, v_p, v_n = _pin_value(folder, "rf_pins.txt", ["v(xamp.x)", "v(xamp.gcs)", "v(outp2)", "v(outn2)"])
    r_cg, r_cs = z_cg.real, z_cs.real
    drop = op["v_vdd"] - op["v_outp"]
    if not (r_cg > 0 and r_cs > 0 and drop > 0 and op["v_x"] > 0 and abs(v_x) > 0 and abs(v_g) > 0):
        raise Failed(f"pin figures out of range: R_CG {r_cg:g}, R_CS {r_cs:g}, R_CG drop {drop:g} V, V(x) {op['v_x']:g} V")
    r_x = op["v_x"] * r_cg / drop
    return {"gmt": abs(v_p / v_x) / r_cg, "gm_cs": abs(v_n / v_g) / r_cs, "coupling": abs(v_g / v_x),
            "r_cg": r_cg, "r_cs": r_cs, "r_x": r_x, "r_b": R_B_DRAWN * r_x / R_X_DRAWN, "rg_cs": RG_CS,
            "cg_current_ma": drop / r_cg * 1e3}


def noise_budget(pins, frequency, temperature):
    """The noise-factor budget at `frequency` from the pin figures, the circuit at
    `temperature` (K)."""
    return noise.budget(temperature=temperature, gmt=pins["gmt"], gm_cg=GM_SHARE_CG * pins["gmt"], gm_cs=pins["gm_cs"], r_cg=pins["r_cg"],
                        r_cs=pins["r_cs"], r_x=pins["r_x"], r_b=pins["r_b"], rg=pins["rg_cs"], gamma=GAMMA_CS,
                        gamma_cg=GAMMA_CG, coupling=pins["coupling"],
                        flicker=(FLICKER_CORNER_HZ / frequency) ** FLICKER_SLOPE)


def rf_figures(folder):
    """Gain and NF at the code found by the calibration, the noise of each device group
    beside the budget's terms (benches/rf.sp writes rf_ac.txt, rf_noise.txt, rf_op.txt,
    rf_pins.txt, rf_rcg.txt, rf_rcs.txt and the device noise rf_noise_2g45.raw and
    rf_noise_0g4.raw). The groups are told from the core that the run simulated, read from
    the run folder's deck (run.sp) and the cells it includes."""
    w = wave.read(os.path.join(folder, "rf_ac.txt"), names=["frequency", "v(rfin2)", "v(outp2)", "v(outn2)"], complex=True)
    f, v_in, v_p, v_n = rf.band(w["frequency"].real, w["v(rfin2)"], w["v(outp2)"], w["v(outn2)"])
    gain = rf.gain_db(v_p, v_n, v_in)
    nz = wave.read(os.path.join(folder, "rf_noise.txt"), names=["frequency", "inoise_spectrum"], complex=False)
    fn, inoise = nz["frequency"], nz["inoise_spectrum"]
    at = {round(x / 1e6): i for i, x in enumerate(fn)}
    if 2450 not in at or 400 not in at:
        raise Failed("rf_noise.txt has no point at 0.4 GHz or 2.45 GHz")
    # The deck's source resistor is noiseless (noisy=0): the source's 4kT0Rs is added at 290 K.
    nf = {mhz: noise.nf_db_noiseless_source(inoise[at[mhz]]) for mhz in (400, 2450)}
    text = os.environ.get("SIGNOFF_TEMP")
    if text is None:
        raise Failed("SIGNOFF_TEMP is not set: the temperature of the corner is unknown")
    kelvin = float(text) + 273.15
    pins = pin_figures(folder)
    terms = noise_budget(pins, 2.45e9, kelvin)
    terms_0g4 = noise_budget(pins, 0.4e9, kelvin)
    spec = noise.spec_formula(rg=pins["rg_cs"], rs=50.0, gamma=GAMMA_CS, gm_cs=pins["gm_cs"], r=pins["r_cg"])
    figures = {"gain_min_db": float(gain.min()), "gain_2g45_db": float(gain[-1]), "nf_db": nf[2450],
               "nf_0p4_db": nf[400], "nf_budget_db": terms["nf_db"], "nf_budget_0p4_db": terms_0g4["nf_db"],
               "nf_spec_formula_db": 10 * math.log10(spec)}
    figures |= {f"pin_{name}": value for name, value in pins.items()}
    figures |= {f"budget_{name}": value for name, value in terms.items() if name not in ("F", "nf_db", "source")}

    # device groups at 2.45 GHz (thermal and flicker) and 0.4 GHz (together)
    netlist = noise.deck_text(os.path.join(folder, RUN_DECK))
    for label, mhz in (("2g45", 2450), ("0g4", 400)):
        plot, vectors = wave.read_raw(os.path.join(folder, f"rf_noise_{label}.raw"))
        if plot != "Noise Spectral Density Curves":
            raise Failed(f"rf_noise_{label}.raw holds the plot {plot!r}, not the noise spectral densities")
        if round(float(vectors.get("frequency", [0])[0]) / 1e6) != mhz:
            raise Failed(f"rf_noise_{label}.raw is not at {mhz} MHz")
        split = noise.device_split(vectors, "xamp", netlist)
        for group in split["thermal"]:
            if label == "2g45":
                figures[f"noise_{group}_thermal"] = split["thermal"][group]
                figures[f"noise_{group}_flicker"] = split["flicker"][group]
            else:
                figures[f"noise_0p4_{group}"] = split["thermal"][group] + split["flicker"][group]
        if label == "2g45":
            figures |= {f"noise_wiring_{net}": share for net, share in split["wiring"].items()}
            figures |= {f"noise_gate_{served}": share for served, share in split["gate"].items()}
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m hydrant", description="hydrant-lna measurements")
    commands = parser.add_subparsers(dest="command", required=True)
    for name, text in (("cal", "calibration transient: time, gain, imbalance, power, code"),
                       ("s11", "input match at codes 0, 16, 31"),
                       ("rf", "gain and noise figure after calibration, noise budget")):
        commands.add_parser(name, help=text).add_argument("folder", help="the run folder the deck wrote into")
    args = parser.parse_args(argv)
    work = {"cal": cal, "s11": s11, "rf": rf_figures}[args.command]
    try:
        figures = work(args.folder)
    except (Failed, ValueError) as err:
        print(f"hydrant {args.command}: {err}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
