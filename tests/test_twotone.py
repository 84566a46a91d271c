"""hydrant.twotone: intermodulation and IIP3 against signals with known answers."""

import math
from pathlib import Path

import numpy as np
import pytest

from hydrant import twotone, wave

CASES = Path(__file__).parent / "cases"
F1, F2 = 2.40e9, 2.41e9
START, STOP = 100e-9, 200e-9


def uneven_grid(t_stop, mean_step, seed=1):
    """Sorted sample times from 0 to t_stop, steps uniformly random in 0.5-1.5 x mean_step."""
    steps = np.random.default_rng(seed).uniform(0.5, 1.5, size=int(2 * t_stop / mean_step)) * mean_step
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(t[t < t_stop - 0.5 * mean_step], t_stop)


def emf(p_dbm):
    """Peak EMF of a 50-ohm source with p_dbm available."""
    return math.sqrt(400 * 1e-3 * 10 ** (p_dbm / 10))


def cubic_tones(t, p_dbm, a1, a3, amplitudes=(1.0, 1.0)):
    """Two tones of p_dbm each (EMF) at F1 and F2 through y = a1 x + a3 x^3, on a 1.1 V level."""
    x = (amplitudes[0] * emf(p_dbm) * np.cos(2 * np.pi * F1 * t + 0.4)
         + amplitudes[1] * emf(p_dbm) * np.cos(2 * np.pi * F2 * t - 2.1))
    return 1.1 + a1 * x + a3 * x ** 3


def a3_for(iip3_dbm, a1):
    """The cubic coefficient that puts the input intercept at iip3_dbm: A^2 = 4/3 |a1/a3|."""
    return -4 / 3 * a1 / emf(iip3_dbm) ** 2


def measured_iip3(a1, a3, levels=(-35.0, -30.0, -25.0)):
    t = uneven_grid(STOP, 10e-12)
    fund, im3 = [], []
    for level in levels:
        figures = twotone.im3(t, cubic_tones(t, level, a1, a3), F1, F2, START, STOP)
        fund.append(figures["fund"])
        im3.append(figures["im3"])
    return twotone.iip3_dbm(levels, fund, im3)


def test_iip3_of_a_cubic_on_an_uneven_grid():
    fit = measured_iip3(3.0, a3_for(5.0, 3.0))
    assert fit.iip3_dbm == pytest.approx(5.0, abs=0.1)
    assert fit.slope_fund == pytest.approx(1.0, abs=0.01)
    assert fit.slope_im3 == pytest.approx(3.0, abs=0.02)


def test_twice_the_cubic_lowers_iip3_by_3_db():
    once = measured_iip3(3.0, a3_for(5.0, 3.0))
    twice = measured_iip3(3.0, 2 * a3_for(5.0, 3.0))
    assert once.iip3_dbm - twice.iip3_dbm == pytest.approx(10 * math.log10(2), abs=0.05)


def test_phasors_amplitude_and_phase():
    t = uneven_grid(STOP, 10e-12, seed=2)
    v = 0.9 + 0.05 * np.cos(2 * np.pi * F1 * t + 0.4) + 2e-6 * np.sin(2 * np.pi * (2 * F2 - F1) * t)
    p1, p_im3, p_none = twotone.tone_phasors(t, v, [F1, 2 * F2 - F1, 2 * F1 - F2], START, STOP)
    assert abs(p1) == pytest.approx(0.05, rel=1e-4)
    assert np.angle(p1) == pytest.approx(0.4, abs=1e-3)
    assert p_im3 == pytest.approx(-2e-6j, abs=5e-9)
    assert abs(p_none) < 1e-9


def test_unequal_tones_in_both_orders():
    # The stronger tone at F1 makes 2 F1 - F2 the larger product (A1^2 A2 against A1 A2^2).
    t = uneven_grid(STOP, 10e-12, seed=3)
    v = cubic_tones(t, -30.0, 3.0, a3_for(5.0, 3.0), amplitudes=(1.0, 0.5))
    forward = twotone.im3(t, v, F1, F2, START, STOP)
    backward = twotone.im3(t, v, F2, F1, START, STOP)
    assert forward["im3_2f1_f2"] == pytest.approx(2 * forward["im3_2f2_f1"], rel=1e-3)
    assert forward["fund_f1"] == pytest.approx(2 * forward["fund_f2"], rel=1e-3)
    assert forward["im3"] == forward["im3_2f1_f2"] and forward["fund"] == forward["fund_f2"]
    assert backward["fund_f1"] == forward["fund_f2"] and backward["fund_f2"] == forward["fund_f1"]
    assert backward["im3_2f1_f2"] == forward["im3_2f2_f1"] and backward["im3_2f2_f1"] == forward["im3_2f1_f2"]
    assert backward["im3"] == forward["im3"] and backward["fund"] == forward["fund"]


def test_iip3_from_one_level_and_the_worse_product():
    fit = twotone.iip3_dbm(-30.0, 0.1, 1e-5)
    assert fit.iip3_dbm == pytest.approx(-30.0 + 80.0 / 2)
    assert fit.slope_fund is None and fit.slope_im3 is None
    # a larger product gives a lower intercept
    assert twotone.iip3_dbm([-30.0], [0.1], [2e-5]).iip3_dbm < fit.iip3_dbm


def test_iip3_slopes_off_the_small_signal_line():
    # fundamentals flat (compressed) and products at slope 2: both show in the slopes
    fit = twotone.iip3_dbm([-30.0, -20.0], [0.1, 0.1], [1e-5, 1e-4])
    assert fit.slope_fund == pytest.approx(0.0, abs=1e-9)
    assert fit.slope_im3 == pytest.approx(2.0, abs=1e-9)


def test_iip3_refuses_bad_amplitudes_and_lengths():
    with pytest.raises(ValueError, match="positive"):
        twotone.iip3_dbm([-30.0, -25.0], [0.1, 0.2], [1e-5, 0.0])
    with pytest.raises(ValueError, match="positive"):
        twotone.iip3_dbm([-30.0], [-0.1], [1e-5])
    with pytest.raises(ValueError, match="equal"):
        twotone.iip3_dbm([-30.0, -25.0], [0.1, 0.2], [1e-5])
    with pytest.raises(ValueError, match="NaN"):
        twotone.iip3_dbm([-30.0], [float("nan")], [1e-5])
    with pytest.raises(ValueError, match="differ"):
        twotone.iip3_dbm([-30.0, -30.0], [0.1, 0.1], [1e-5, 1e-5])


def test_window_of_a_fraction_of_a_period_is_refused():
    t = uneven_grid(STOP, 10e-12)
    v = cubic_tones(t, -30.0, 3.0, a3_for(5.0, 3.0))
    with pytest.raises(ValueError, match="whole number of periods"):
        twotone.im3(t, v, F1, F2, START, STOP - 0.1e-9)
    with pytest.raises(ValueError, match="whole number of periods"):
        twotone.tone_phasors(t, v, [F1], START, START + 10.5 / F1)
    # a whole number of periods of F1 alone is fine for F1 alone
    assert abs(twotone.tone_phasors(t, v, [F1], START, START + 12 / F1)[0]) > 0


def test_phasors_refuse_bad_windows_and_data():
    t = uneven_grid(STOP, 10e-12)
    v = cubic_tones(t, -30.0, 3.0, a3_for(5.0, 3.0))
    with pytest.raises(ValueError, match="not inside"):
        twotone.im3(t, v, F1, F2, 150e-9, 250e-9)
    with pytest.raises(ValueError, match="empty"):
        twotone.tone_phasors(t, v, [F1], STOP, START)
    with pytest.raises(ValueError, match="fewer than"):
        sparse = np.append(np.arange(0, t.size - 1, 3), t.size - 1)
        twotone.im3(t[sparse], v[sparse], F1, F2, START, STOP)
    with pytest.raises(ValueError, match="increase"):
        twotone.im3(np.concatenate((t[:50], t[49:])), np.concatenate((v[:50], v[49:])), F1, F2, START, STOP)
    with pytest.raises(ValueError, match="NaN"):
        twotone.im3(t, np.where(t > 150e-9, np.nan, v), F1, F2, START, STOP)
    with pytest.raises(ValueError, match="octave"):
        twotone.im3(t, v, F1, 2.5 * F1, START, STOP)


def test_ngspice_cubic_through_the_reader():
    # twotone_cubic.cir: -30 dBm a tone at 10 and 11 MHz into a cubic with its intercept at 0 dBm
    w = wave.read(CASES / "twotone_cubic.txt", names=["time", "v(in)", "v(out)"], complex=False)
    figures = twotone.im3(w["time"], w["v(out)"], 10e6, 11e6, 0.0, 1e-6)
    assert figures["im3"] == pytest.approx(0.75 * 10 * 0.02 ** 3, rel=1e-3)
    assert twotone.iip3_dbm(-30.0, figures["fund"], figures["im3"]).iip3_dbm == pytest.approx(0.0, abs=0.05)


def test_missing_or_garbled_file_fails(tmp_path):
    with pytest.raises(ValueError, match="cannot read"):
        wave.read(tmp_path / "tones_1.txt")
    lines = (CASES / "twotone_cubic.txt").read_text().splitlines()
    cut = tmp_path / "cut.txt"
    cut.write_text("\n".join(lines[:-1] + [" ".join(lines[-1].split()[:2])]) + "\n")
    with pytest.raises(ValueError, match="columns"):
        wave.read(cut)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("\n".join(line.replace("e-01", "e-O1") for line in lines) + "\n")
    with pytest.raises(ValueError, match="not numeric"):
        wave.read(garbled)
    headless = tmp_path / "headless.txt"
    headless.write_text("\n".join(lines[1:]) + "\n")
    with pytest.raises(ValueError, match="header"):
        wave.read(headless)
