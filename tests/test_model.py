"""Model characterisation: fits with known answers."""

import math

import pytest

from hydrant import model


def one_pole(a, fp, f):
    return a / complex(1.0, f / fp)


def test_emf_amplitude_of_minus_25_dbm():
    print("checking the EMF of -25 dBm available")
    assert model.emf_amplitude(-25.0) == pytest.approx(35.57e-3, rel=1e-3)
    assert model.emf_amplitude(-25.0 + 20 * math.log10(2)) == pytest.approx(2 * 35.57e-3, rel=1e-3)


def test_fit_pole_recovers_gain_and_pole():
    print("fitting a one-pole response from two magnitudes")
    a, fp = model.fit_pole(one_pole(5.0, 1.5e9, 0.4e9), one_pole(5.0, 1.5e9, 2.45e9))
    assert a == pytest.approx(5.0, rel=1e-9)
    assert fp == pytest.approx(1.5e9, rel=1e-9)


def test_fit_pole_rejects_a_rising_response():
    print("a response that rises has no one-pole fit")
    with pytest.raises(model.Failed):
        model.fit_pole(2.0, 3.0)


def test_gm_law_square_and_linear():
    print("fitting the gm law at exponents 0.5 and 1")
    codes = [0, 8, 16, 24, 31]
    for n in (0.5, 1.0):
        floor = model.DAC_FIXED
        gains = [4.0 * ((floor + c) / (floor + 16)) ** n for c in codes]
        a, law = model.fit_gm_law(codes, gains)
        assert a == pytest.approx(4.0, rel=1e-9)
        assert law == pytest.approx(n, rel=1e-9)


def test_balance_code_moves_the_right_way():
    print("a weaker CS path balances at a higher code, a stronger one lower")
    params = {"rcg": 250.0, "g1": 0.02, "fcg": 2e9, "fcs": 2e9, "gm_law": 0.5, "code_ref": 16.0,
              "dac_fixed": 31.0, "acs": 5.0}
    assert model.balance_code(params) == pytest.approx(16.0, abs=1e-9)
    weaker = dict(params, acs=5.0 * math.sqrt(47 / 54))
    assert model.balance_code(weaker) == pytest.approx(16.0 + 7.0, abs=1e-6)
    stronger = dict(params, acs=5.0 * math.sqrt(47 / 40))
    assert model.balance_code(stronger) == pytest.approx(16.0 - 7.0, abs=1e-6)


def test_cubic_from_two_levels():
    print("the cubic term from a describing function at two amplitudes")
    a1, a3 = 5.0, -40.0
    low, high = 0.01, 0.03
    h = [a1 + 0.75 * a3 * v * v for v in (low, high)]
    assert model.cubic(h[0], h[1], low, high) == pytest.approx(a3, rel=1e-9)
    assert model.cubic(h[1], h[0], high, low) == pytest.approx(a3, rel=1e-9)


def test_iip3_from_one_level():
    print("IIP3 from a fundamental and IM3 60 dB apart")
    assert model.iip3_dbm(-30.0, 1.0, 1e-3) == pytest.approx(0.0)
    assert model.iip3_dbm(-30.0, 1.0, 2e-3) == pytest.approx(-3.0103, abs=1e-3)
    with pytest.raises(model.Failed):
        model.iip3_dbm(-30.0, 1.0, 0.0)


def test_fit_recovers_a_known_amplifier():
    print("fitting the model's parameters from an amplifier of known parameters")
    g1, rcg, fcg, acs, law, fcs = 0.018, 300.0, 1.5e9, 5.0, 0.45, 1.7e9
    g3, b3cg, a3cs = -0.3, -15.0, 6.0
    ac = {}
    for code in model.CODES:
        points = {}
        for f in (model.F_LOW, model.F_HIGH):
            v_in = 1.0 / (1.0 + model.RS * g1)
            gain_cs = acs * ((model.DAC_FIXED + code) / (model.DAC_FIXED + 16)) ** law
            points[f] = (v_in, one_pole(rcg * g1, fcg, f) * v_in, -one_pole(gain_cs, fcs, f) * v_in)
        ac[code] = points
    tran = []
    for v in (0.01, 0.03):
        i_in = g1 * v + 0.75 * g3 * v ** 3
        e = v + model.RS * i_in
        p = rcg * i_in + 0.75 * b3cg * v ** 3
        n = -(acs * v + 0.75 * a3cs * v ** 3)
        tran.append((e, v, p, n))
    params = model.fit(ac, tran, (4e-18, 0.25))
    for name, value in (("g1", g1), ("rcg", rcg), ("fcg", fcg), ("acs", acs), ("gm_law", law), ("fcs", fcs),
                        ("g3", g3), ("b3cg", b3cg), ("a3cs", a3cs)):
        assert params[name] == pytest.approx(value, rel=1e-6), name
    assert params["ncg"] == pytest.approx(1e-9, rel=1e-9)
    assert params["ncs"] == pytest.approx(math.sqrt(3) * 1e-9, rel=1e-9)


def test_ac_points_reject_a_garbled_file(tmp_path):
    print("a garbled .ac file fails")
    path = tmp_path / "model_ac_c0.txt"
    path.write_text(" frequency v(rfin) v(rfin) v(outp) v(outp) v(outn) v(outn)\n 4e8 1 0 2 x 3 0\n")
    with pytest.raises(ValueError):
        model._ac_points(str(path))
    with pytest.raises(ValueError):
        model._ac_points(str(tmp_path / "missing.txt"))
