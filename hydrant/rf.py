"""S11, gain, worst case, band limits and Touchstone output from .ac results.

The bench drives rfin from a source of EMF `ac 1` through Rs = 50 ohm and saves
v(rfin), v(outp) and v(outn) as complex vectors.
"""

import os

import numpy as np

BAND_HZ = (0.4e9, 2.45e9)


def s11(v_in, emf=1.0, rs=50.0):
    """Input reflection coefficient, referred to the source resistance Rs: 2 v_in / emf - 1.

    With the input impedance Zin, v_in = emf Zin / (Zin + Rs), so
        2 v_in / emf - 1 = (2 Zin - Zin - Rs) / (Zin + Rs) = (Zin - Rs) / (Zin + Rs) = S11.
    The value of Rs does not enter; it is the reference impedance of the result.
    """
    if not rs > 0:
        raise ValueError(f"rs must be positive (got {rs})")
    return 2.0 * _finite(v_in, "v_in") / emf - 1.0


def gain_db(v_outp, v_outn, v_in):
    """Voltage gain 20 log10(|v(outp) - v(outn)| / |v(rfin)|): differential output over the antenna pin."""
    v_diff = _finite(v_outp, "v_outp") - _finite(v_outn, "v_outn")
    v_in = _finite(v_in, "v_in")
    if np.any(v_in == 0) or np.any(v_diff == 0):
        raise ValueError("zero input or output voltage: gain undefined")
    return 20.0 * np.log10(np.abs(v_diff) / np.abs(v_in))


def s21(v_outp, v_outn, emf=1.0):
    """2 v(outp, outn) / emf: the voltage transfer from the source EMF, doubled.

    This equals S21 when the output port is a load at the 50-ohm reference; into the
    product's 200 fF loads it is a voltage transfer expressed as S21.
    """
    return 2.0 * (_finite(v_outp, "v_outp") - _finite(v_outn, "v_outn")) / emf


def db(x):
    """20 log10 |x|."""
    return 20.0 * np.log10(np.abs(x))


def band(f, *values, lo=BAND_HZ[0], hi=BAND_HZ[1]):
    """(f, *values) restricted to lo <= f <= hi; the sweep must reach both band edges."""
    f = _finite(f, "f").real
    tol = 1e-9 * hi
    if f.size == 0 or f.min() > lo + tol or f.max() < hi - tol:
        span = f"{f.min():.4g} to {f.max():.4g} Hz" if f.size else "empty"
        raise ValueError(f"sweep ({span}) does not cover the band {lo:.4g} to {hi:.4g} Hz")
    keep = (f >= lo - tol) & (f <= hi + tol)
    out = [f[keep]]
    for v in values:
        v = np.asarray(v)
        if v.shape != f.shape:
            raise ValueError(f"a value array has shape {v.shape}, f has {f.shape}")
        out.append(v[keep])
    return tuple(out)


def worst(values_by_case, key, pick=max):
    """(case name, value) of the worst case for figure `key`.

    values_by_case: {case name: {figure name: number or array}}. Each case's figure is
    first reduced by `pick` over its points (for an array over frequency), then `pick`
    chooses among the cases: max for S11 or NF, min for gain. Ties go to the first case.
    """
    if pick not in (max, min):
        raise ValueError("pick must be max or min")
    if not values_by_case:
        raise ValueError("no cases")
    reduced = {}
    for name, figures in values_by_case.items():
        if key not in figures:
            raise ValueError(f"case '{name}' has no figure '{key}'")
        points = np.ravel(np.asarray(figures[key], dtype=float))
        if points.size == 0 or not np.all(np.isfinite(points)):
            raise ValueError(f"case '{name}': figure '{key}' is empty or not finite")
        reduced[name] = float(pick(points))
    name = pick(reduced, key=reduced.get)
    return name, reduced[name]


def touchstone(path, f, s11, s21):
    """Write a 2-port Touchstone file (.s2p, 50 ohm, real/imaginary) with scikit-rf.

    s21 is 2 v(outp, outn) / emf (see s21()); S12 and S22 are not simulated and are
    written as 0. The file's comment lines say so.
    """
    import skrf

    path = str(path)
    if not path.endswith(".s2p"):
        raise ValueError(f"{path}: a 2-port Touchstone file must end in .s2p")
    f = _finite(f, "f").real
    s11 = _finite(s11, "s11")
    s21 = _finite(s21, "s21")
    if f.ndim != 1 or s11.shape != f.shape or s21.shape != f.shape:
        raise ValueError(f"f, s11, s21 must be 1-D and equal length ({f.shape}, {s11.shape}, {s21.shape})")
    if f.size == 0 or np.any(f <= 0) or np.any(np.diff(f) <= 0):
        raise ValueError("f must be positive and increasing")
    s = np.zeros((f.size, 2, 2), dtype=complex)
    s[:, 0, 0] = s11
    s[:, 1, 0] = s21
    comments = ("hydrant-lna, ngspice .ac, source EMF ac 1 through 50 ohm\n"
                "S11 = 2 v(rfin)/EMF - 1, referred to 50 ohm\n"
                "S21 = 2 v(outp,outn)/EMF: the voltage transfer from the source EMF, doubled;\n"
                "equal to S21 for a load at the 50-ohm reference (the product's load is 200 fF a side)\n"
                "S12 = 0 and S22 = 0: not simulated")
    net = skrf.Network(frequency=skrf.Frequency.from_f(f, unit="hz"), s=s, z0=50, comments=comments)
    folder, name = os.path.split(os.path.abspath(path))
    net.write_touchstone(filename=name, dir=folder, form="ri", skrf_comment=False)
    return path


def _finite(x, what):
    x = np.asarray(x)
    if not np.all(np.isfinite(x)):
        raise ValueError(f"{what} holds NaN or inf")
    return x
