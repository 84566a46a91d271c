"""Tone crossings and phasors."""

import numpy as np


def crossing(t, v, level, rising=True, after=0.0):
    """First time at or after `after` where v crosses `level` (linear interpolation), or None.

    rising=True:  a sample below level followed by one at or above it;
    rising=False: a sample above level followed by one at or below it.
    """
    t, v = _samples(t, v)
    if rising:
        hit = (v[:-1] < level) & (v[1:] >= level)
    else:
        hit = (v[:-1] > level) & (v[1:] <= level)
    i = np.nonzero(hit)[0]
    t_cross = t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])
    t_cross = t_cross[t_cross >= after]
    return float(t_cross[0]) if t_cross.size else None


def phasor(t, v, f0, t_start, periods):
    """Complex amplitude P of the f0 component of v over `periods` whole periods from t_start.

        P = (2/Tw) * integral over [t_start, t_start + Tw] of (v - dc) exp(-j 2 pi f0 t) dt,
        dc = (1/Tw) * integral of v dt,    Tw = periods / f0,

    by the trapezoid rule on the given (non-uniform) points, with v linearly interpolated
    at the two window ends. So v(t) = dc + |P| cos(2 pi f0 t + arg P), with the phase
    referred to t = 0 of the simulation, and |P| is the peak amplitude. The window must lie inside the data, and the step inside it
    must be at most a tenth of a period (the trapezoid rule's error on an uneven grid
    grows as the step squared).
    """
    t, v = _samples(t, v)
    if not (f0 > 0 and periods >= 1 and float(periods).is_integer()):
        raise ValueError(f"need f0 > 0 and a whole number of periods >= 1 (f0={f0}, periods={periods})")
    span = periods / f0
    t_stop = t_start + span
    if t_start < t[0] or t_stop > t[-1]:
        raise ValueError(f"window {t_start:.6g} to {t_stop:.6g} s is not inside the data "
                         f"({t[0]:.6g} to {t[-1]:.6g} s)")
    inside = (t > t_start) & (t < t_stop)
    tw = np.concatenate(([t_start], t[inside], [t_stop]))
    vw = np.concatenate(([np.interp(t_start, t, v)], v[inside], [np.interp(t_stop, t, v)]))
    step = np.max(np.diff(tw))
    if step > 0.1 / f0:
        raise ValueError(f"time step {step:.3g} s is coarser than a tenth of the period {1 / f0:.3g} s")
    dc = np.trapezoid(vw, tw) / span
    return complex(2.0 / span * np.trapezoid((vw - dc) * np.exp(-2j * np.pi * f0 * tw), tw))


def imbalance_db(a_p, a_n):
    """Path imbalance |20 log10(a_p / a_n)| of two peak amplitudes, dB."""
    return abs(gain_db(a_p, a_n))


def gain_db(a_out, a_in):
    """Gain 20 log10(a_out / a_in) of two amplitudes (magnitudes), dB."""
    a_out, a_in = abs(a_out), abs(a_in)
    if not (np.isfinite(a_out) and np.isfinite(a_in) and a_out > 0 and a_in > 0):
        raise ValueError(f"amplitudes must be finite and non-zero (got {a_out}, {a_in})")
    return float(20.0 * np.log10(a_out / a_in))


def _samples(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise ValueError(f"t and v must be 1-D, equal length, >= 2 points (got {t.shape}, {v.shape})")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("t or v holds NaN or inf")
    if np.any(np.diff(t) < 0):
        raise ValueError("t must not decrease")
    return t, v
