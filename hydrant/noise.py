"""Noise figure from ngspice .noise, and the noise-factor budget of the noise-cancelling LNA.

Circuit of the budget (low frequency, coupling capacitors short, cascodes pass current):
the source (EMF e, Rs) drives node X; R_X and R_B load X; the CG device (gate and bulk
at AC ground, total transconductance gmt = gm + gmb) takes its source current from X and
its drain current through R_CG gives outp; the CS device, gate at X through its gate
resistance rg, drives R_CS at outn. Analysis after the thesis "Noise-cancelling LNA with
notch filter and gain-boost N-path band-pass filter", chapter 2 (section 2.2.2).
"""

import math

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


# Device groups of lna_analog, by instance path below the amplifier's own instance. Names
# inside lna_core are the schematic's; an extracted core renames its devices, which then
# fall into core_other rather than fail.
GROUPS = (
    ("cg", ("xcore.xmcg.",)),
    ("cg_cascode", ("xcore.xmcgc.",)),
    ("cs", ("xcore.xmcs.",)),
    ("cs_cascode", ("xcore.xmcsc.",)),
    ("r_cg", ("xcore.xrcg",)),
    ("r_cs", ("xcore.xrcs",)),
    ("r_x", ("xin.xrx",)),
    ("r_b", ("xin.xrb",)),
    ("bias", ("xbias.", "xdac.")),
    ("detectors", ("xdetp.", "xdetn.", "xcmp.")),
    ("core_other", ("xcore.",)),
)


def _device(name, instance):
    """(path below `instance`, "total" or "flicker") of one per-device .noise vector, or
    None for a vector that is neither (a component other than flicker, or not a device)."""
    for prefix in (f"onoise.m.{instance}.", f"onoise_r.{instance}."):
        if name.startswith(prefix):
            rest = name[len(prefix):]
            break
    else:
        return None
    if prefix.startswith("onoise.m."):
        path, _, last = rest.rpartition(".")
        if last == "1overf":
            path, _, last = path.rpartition(".")
            part = "flicker"
        else:
            part = "total"
        return (path + ".", part) if last.startswith("m") and path else None
    path, _, last = rest.rpartition(".")
    part = {"rbody": "total", "rhead": "total", "rbody_1overf": "flicker", "rhead_1overf": "flicker"}.get(last)
    return (path + ".", part) if part and path else None


def device_split(vectors, instance, rs=50.0, t0=T0):
    """Each device group's share of F - 1, thermal and flicker apart, from one point of a
    .noise run with a device summary (ngspice writes onoise.<device> vectors).

    Shares are onoise_group^2 / onoise^2 times F - 1 = inoise^2/(4 k T0 Rs), the source
    noiseless. The groups must add up to the whole output noise within 1%, or the split
    fails: a device missed or counted twice."""
    for name in ("inoise_spectrum", "onoise_spectrum"):
        if name not in vectors:
            raise ValueError(f"the noise vectors lack {name}")
        if np.size(vectors[name]) != 1:
            raise ValueError(f"{name} must hold one point, not {np.size(vectors[name])}")
    total = float(vectors["onoise_spectrum"][0]) ** 2
    if not total > 0:
        raise ValueError("onoise_spectrum is zero")
    factor = float(vectors["inoise_spectrum"][0]) ** 2 / (4.0 * BOLTZMANN * t0 * rs)
    power = {name: {"total": 0.0, "flicker": 0.0} for name, _ in GROUPS}
    power["other"] = {"total": 0.0, "flicker": 0.0}
    for name, value in vectors.items():
        device = _device(name, instance)
        if device is None:
            continue
        path, part = device
        group = next((g for g, prefixes in GROUPS if path.startswith(prefixes)), "other")
        power[group][part] += float(value[0]) ** 2
    summed = sum(p["total"] for p in power.values())
    if abs(summed / total - 1.0) > 0.01:
        raise ValueError(f"device noise adds up to {summed / total:.4f} of the output noise, not 1")
    shares = {}
    for group, p in power.items():
        shares[f"{group}_thermal"] = (p["total"] - p["flicker"]) / total * factor
        shares[f"{group}_flicker"] = p["flicker"] / total * factor
    return shares
