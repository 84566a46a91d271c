"""hydrant.tone: crossings and phasors against signals with known answers."""

from pathlib import Path

import numpy as np
import pytest

from hydrant import tone, wave

CASES = Path(__file__).parent / "cases"
F0 = 400e6


def uneven_grid(t_stop, mean_step, seed=1):
    """Sorted sample times from 0 to t_stop, steps uniformly random in 0.2-1.8 x mean_step."""
    steps = np.random.default_rng(seed).uniform(0.2, 1.8, size=int(2 * t_stop / mean_step)) * mean_step
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return t[t <= t_stop]


def test_phasor_known_amplitude_and_phase_on_uneven_grid():
    t = uneven_grid(40 / F0, 0.04 / F0)
    v = 0.8 + 0.09 * np.cos(2 * np.pi * F0 * t + 0.7) + 0.02 * np.cos(2 * np.pi * 2 * F0 * t - 1.0)
    p = tone.phasor(t, v, F0, 10.3 / F0, 20)
    assert abs(p) == pytest.approx(0.09, rel=1e-3)
    assert np.angle(p) == pytest.approx(0.7, abs=2e-3)


def test_phasor_of_sine_and_of_other_tone():
    t = uneven_grid(12 / F0, 0.03 / F0, seed=2)
    sine = 0.05 * np.sin(2 * np.pi * F0 * t)  # = 0.05 cos(wt - 90 deg): phasor -0.05j
    assert tone.phasor(t, sine, F0, 1 / F0, 10) == pytest.approx(-0.05j, abs=1e-4)
    second = 0.05 * np.cos(2 * np.pi * 2 * F0 * t)
    assert abs(tone.phasor(t, second, F0, 1 / F0, 10)) < 1e-4


def test_phasor_of_ngspice_rc():
    # rc_tran.cir: 1 MHz sine into an RC with its corner at 1 MHz: |H| = 1/sqrt(2), -45 deg
    d = wave.read(CASES / "rc_tran.txt")
    p_in = tone.phasor(d["time"], d["v(in)"], 1e6, 2e-6, 2)
    p_out = tone.phasor(d["time"], d["v(out)"], 1e6, 2e-6, 2)
    assert abs(p_in) == pytest.approx(1.0, rel=1e-3)
    assert np.degrees(np.angle(p_in)) == pytest.approx(-90.0, abs=0.1)
    assert abs(p_out) == pytest.approx(2 ** -0.5, rel=3e-3)
    assert np.degrees(np.angle(p_out / p_in)) == pytest.approx(-45.0, abs=0.1)
    assert tone.gain_db(p_out, p_in) == pytest.approx(-3.0103, abs=0.03)


def test_phasor_refuses_bad_windows_and_data():
    t = np.linspace(0, 10 / F0, 1001)
    v = np.cos(2 * np.pi * F0 * t)
    with pytest.raises(ValueError, match="not inside"):
        tone.phasor(t, v, F0, 2 / F0, 9)
    with pytest.raises(ValueError, match="not inside"):
        tone.phasor(t, v, F0, -1 / F0, 2)
    with pytest.raises(ValueError, match="whole number"):
        tone.phasor(t, v, F0, 0, 2.5)
    with pytest.raises(ValueError, match="coarser"):
        tone.phasor(t[::20], v[::20], F0, 0, 2)
    with pytest.raises(ValueError, match="NaN"):
        tone.phasor(t, np.where(t > 5 / F0, np.nan, v), F0, 0, 8)
    with pytest.raises(ValueError, match="equal length"):
        tone.phasor(t, v[:-1], F0, 0, 2)


def test_crossing_rising_and_falling_edges():
    # triangle 0 -> 1 V at t = 1 ns -> 0 V at t = 3 ns, uneven points; 0.25 V at 0.25 ns and 2.5 ns
    t = np.array([0.0, 0.1, 0.6, 1.0, 1.7, 2.2, 3.0]) * 1e-9
    v = np.interp(t, [0, 1e-9, 3e-9], [0, 1, 0])
    assert tone.crossing(t, v, 0.25) == pytest.approx(0.25e-9)
    assert tone.crossing(t, v, 0.25, rising=False) == pytest.approx(2.5e-9)
    assert tone.crossing(t, v, 0.25, after=0.3e-9) is None
    assert tone.crossing(t, v, 0.25, rising=False, after=2.6e-9) is None
    assert tone.crossing(t, v, 1.5) is None
    assert tone.crossing(t, v, 1.0) == pytest.approx(1e-9)  # a sample exactly at the level


def test_crossing_after_picks_the_next_edge():
    t = uneven_grid(3e-9, 0.01e-9, seed=3)
    v = np.sin(2 * np.pi * 1e9 * t)  # rising through 0.5 at (1/12 + n) ns
    assert tone.crossing(t, v, 0.5) == pytest.approx(1 / 12 * 1e-9, abs=1e-13)
    assert tone.crossing(t, v, 0.5, after=0.5e-9) == pytest.approx(13 / 12 * 1e-9, abs=1e-13)
    assert tone.crossing(t, v, 0.5, rising=False) == pytest.approx(5 / 12 * 1e-9, abs=1e-13)
    with pytest.raises(ValueError, match="decrease"):
        tone.crossing(t[::-1], v, 0.5)


def test_imbalance_and_gain_in_both_orders():
    assert tone.imbalance_db(0.09, 0.045) == pytest.approx(6.0206, abs=1e-4)
    assert tone.imbalance_db(0.045, 0.09) == pytest.approx(6.0206, abs=1e-4)
    assert tone.imbalance_db(0.1, 0.1) == 0.0
    assert tone.gain_db(0.5, 0.05) == pytest.approx(20.0, abs=1e-12)
    assert tone.gain_db(0.05, 0.5) == pytest.approx(-20.0, abs=1e-12)
    with pytest.raises(ValueError):
        tone.imbalance_db(0.1, 0.0)
    with pytest.raises(ValueError):
        tone.gain_db(float("nan"), 0.1)
