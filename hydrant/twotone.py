"""Two-tone intermodulation and IIP3."""

from typing import NamedTuple

import numpy as np
from scipy.interpolate import CubicSpline

from . import tone

MIN_POINTS_PER_PERIOD = 20
RESAMPLE_PER_PERIOD = 64
# A window may miss a whole number of periods by this many cycles (rounding of the times).
PERIOD_TOLERANCE = 1e-6


class Intercept(NamedTuple):
    """IIP3 and the slopes of the output lines against the input level, dB/dB."""

    iip3_dbm: float
    slope_fund: float | None
    slope_im3: float | None


def tone_phasors(t, v, freqs, t_start, t_stop):
    """Complex peak amplitude P of each frequency in `freqs` in v(t) over [t_start, t_stop],
    so that v(t) = mean + sum of |P| cos(2 pi f t + arg P), the phase referred to t = 0.

    The simulator's points are uneven, so v is taken through a cubic spline on them and
    summed at RESAMPLE_PER_PERIOD even points a period of the highest frequency, which is
    exact for every frequency with a whole number of periods in the window. The window must
    hold a whole number of periods of every frequency, lie inside the data, and the data
    must have MIN_POINTS_PER_PERIOD points a period of the highest frequency at its widest
    step inside the window.
    """
    t, v = _samples(t, v)
    freqs = np.atleast_1d(np.asarray(freqs, dtype=float))
    if freqs.ndim != 1 or freqs.size == 0 or not np.all(np.isfinite(freqs)) or np.any(freqs <= 0):
        raise ValueError(f"frequencies must be finite and positive (got {freqs})")
    if not (np.isfinite(t_start) and np.isfinite(t_stop) and t_stop > t_start):
        raise ValueError(f"window {t_start:.6g} to {t_stop:.6g} s is empty")
    if t_start < t[0] or t_stop > t[-1]:
        raise ValueError(f"window {t_start:.6g} to {t_stop:.6g} s is not inside the data "
                         f"({t[0]:.6g} to {t[-1]:.6g} s)")
    span = t_stop - t_start
    cycles = span * freqs
    miss = np.abs(cycles - np.round(cycles))
    if np.any(miss > PERIOD_TOLERANCE):
        raise ValueError(f"window of {span:.6g} s is not a whole number of periods of "
                         f"{freqs[np.argmax(miss)]:.6g} Hz")

    # check the data's step in the window
    first = max(np.searchsorted(t, t_start, side="right") - 1, 0)
    last = min(np.searchsorted(t, t_stop, side="left"), t.size - 1)
    step = np.max(np.diff(t[first:last + 1]))
    if step * freqs.max() * MIN_POINTS_PER_PERIOD > 1:
        raise ValueError(f"time step {step:.3g} s gives fewer than {MIN_POINTS_PER_PERIOD} points "
                         f"a period of {freqs.max():.6g} Hz")

    # resample evenly and sum
    points = int(round(cycles.max())) * RESAMPLE_PER_PERIOD
    grid = t_start + np.arange(points) * (span / points)
    spline = CubicSpline(t[max(first - 3, 0):last + 4], v[max(first - 3, 0):last + 4])
    even = spline(grid)
    return np.array([2.0 / points * np.sum(even * np.exp(-2j * np.pi * f * grid)) for f in freqs])


def im3(t, v, f1, f2, t_start, t_stop):
    """Peak amplitudes of the fundamentals at f1 and f2 and of the third-order products at
    2 f1 - f2 and 2 f2 - f1 over the window, and the worse of each pair: `fund` the smaller
    fundamental and `im3` the larger product."""
    if not (f1 > 0 and f2 > 0 and f1 != f2):
        raise ValueError(f"need two different positive tone frequencies (got {f1}, {f2})")
    low, high = 2 * f1 - f2, 2 * f2 - f1
    if min(low, high) <= 0:
        raise ValueError(f"tones {f1:.6g} and {f2:.6g} Hz are more than an octave apart")
    a_f1, a_f2, a_low, a_high = np.abs(tone_phasors(t, v, [f1, f2, low, high], t_start, t_stop))
    return {"fund_f1": float(a_f1), "fund_f2": float(a_f2),
            "im3_2f1_f2": float(a_low), "im3_2f2_f1": float(a_high),
            "fund": float(min(a_f1, a_f2)), "im3": float(max(a_low, a_high))}


def iip3_dbm(p_in_dbm, fund, im3):
    """IIP3 (dBm) from input levels p_in_dbm (available power of each tone, dBm) and the
    output fundamental and third-order amplitudes at each level.

    One level gives P_in + 20 log10(fund / im3) / 2, and no slopes. Several levels are
    fitted with a line of slope 1 through the fundamentals and one of slope 3 through the
    products (in dB), and their crossing is returned, with the free least-squares slopes of
    both, which lie near 1 and 3 only when the levels are on the small-signal slopes.
    """
    p = np.atleast_1d(np.asarray(p_in_dbm, dtype=float))
    a_fund = np.atleast_1d(np.asarray(fund, dtype=float))
    a_im3 = np.atleast_1d(np.asarray(im3, dtype=float))
    if p.ndim != 1 or p.size == 0 or not (p.shape == a_fund.shape == a_im3.shape):
        raise ValueError(f"need equal numbers of levels, fundamentals and products "
                         f"(got {p.shape}, {a_fund.shape}, {a_im3.shape})")
    if not (np.all(np.isfinite(p)) and np.all(np.isfinite(a_fund)) and np.all(np.isfinite(a_im3))):
        raise ValueError("a level or an amplitude is NaN or inf")
    if np.any(a_fund <= 0) or np.any(a_im3 <= 0):
        raise ValueError(f"amplitudes must be positive (fundamentals {a_fund}, products {a_im3})")

    fund_db = 20 * np.log10(a_fund)
    im3_db = 20 * np.log10(a_im3)
    intercept = float(np.mean(p + (fund_db - im3_db) / 2))
    if p.size == 1:
        return Intercept(intercept, None, None)
    if np.ptp(p) == 0:
        raise ValueError(f"levels must differ to fit slopes (got {p})")
    return Intercept(intercept, float(np.polyfit(p, fund_db, 1)[0]), float(np.polyfit(p, im3_db, 1)[0]))


def _samples(t, v):
    t, v = tone._samples(t, v)
    if np.any(np.diff(t) <= 0):
        raise ValueError("t must increase at every point")
    return t, v
