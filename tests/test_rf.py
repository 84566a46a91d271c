"""hydrant.rf: S11, gain, band, worst case and Touchstone on a network with a known answer."""

from pathlib import Path

import numpy as np
import pytest

from hydrant import rf, wave

CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="module")
def ports():
    # ports_ac.cir: Zin = 100 ohm || 1 pF; v(outp,outn)/v(rfin) = 3/(1 + j f/1 GHz) + 1
    d = wave.read(CASES / "ports_ac.txt", ["v(rfin)", "v(outp)", "v(outn)"])
    f = d["frequency"]
    zin = 100 / (1 + 2j * np.pi * f * 100 * 1e-12)
    d["s11_known"] = (zin - 50) / (zin + 50)
    d["gain_known"] = 3 / (1 + 1j * f / 1e9) + 1
    return d


def test_s11_of_known_loads():
    assert rf.s11(0.5) == pytest.approx(0.0)     # matched: v_in = emf/2
    assert rf.s11(1.0) == pytest.approx(1.0)     # open
    assert rf.s11(0.0) == pytest.approx(-1.0)    # short
    assert rf.s11(0.2, emf=0.5) == pytest.approx(-0.2)
    with pytest.raises(ValueError):
        rf.s11(np.array([0.5, np.nan]))


def test_s11_of_ngspice_network(ports):
    s = rf.s11(ports["v(rfin)"])
    assert np.max(np.abs(s - ports["s11_known"])) < 1e-6
    assert rf.db(s[0]) == pytest.approx(20 * np.log10(abs(ports["s11_known"][0])), abs=1e-5)


def test_gain_of_ngspice_network(ports):
    g = rf.gain_db(ports["v(outp)"], ports["v(outn)"], ports["v(rfin)"])
    assert np.max(np.abs(g - 20 * np.log10(np.abs(ports["gain_known"])))) < 1e-4
    # 11.44 dB at 0.4 GHz; v(outp) + v(outn) (a lost sign) would give 5.5 dB
    assert g[ports["frequency"] == 0.4e9][0] == pytest.approx(11.44, abs=0.01)
    with pytest.raises(ValueError, match="zero"):
        rf.gain_db(np.ones(2), np.ones(2), np.ones(2))


def test_s21_is_twice_the_transfer_from_the_emf():
    assert rf.s21(0.3 + 0.1j, -0.2, emf=1.0) == pytest.approx(1.0 + 0.2j)
    assert rf.s21(0.3, -0.2, emf=0.5) == pytest.approx(2.0)


def test_band_keeps_both_edges(ports):
    f, s = rf.band(ports["frequency"], rf.s11(ports["v(rfin)"]))
    assert f[0] == pytest.approx(0.4e9) and f[-1] == pytest.approx(2.45e9)
    assert f.size == 42 and s.shape == f.shape
    assert s[0] == pytest.approx(ports["s11_known"][4], abs=1e-6)


def test_band_refuses_a_short_sweep(ports):
    f = ports["frequency"]
    with pytest.raises(ValueError, match="does not cover"):
        rf.band(f[f < 2.4e9])
    with pytest.raises(ValueError, match="does not cover"):
        rf.band(f[f > 0.45e9])
    with pytest.raises(ValueError, match="shape"):
        rf.band(f, f[:-1])


@pytest.mark.parametrize("order", [("code0", "code31"), ("code31", "code0")])
def test_worst_in_both_orders(order):
    figures = {"code0": {"s11_db": -12.5, "gain_db": 16.0}, "code31": {"s11_db": -9.1, "gain_db": 14.2}}
    cases = {name: figures[name] for name in order}
    assert rf.worst(cases, "s11_db") == ("code31", -9.1)
    assert rf.worst(cases, "gain_db", pick=min) == ("code31", 14.2)
    assert rf.worst(cases, "gain_db", pick=max) == ("code0", 16.0)


@pytest.mark.parametrize("order", [("tt", "ss"), ("ss", "tt")])
def test_worst_over_frequency_then_cases(order):
    curves = {"tt": {"gain_db": np.array([21.0, 17.0, 15.5])}, "ss": {"gain_db": np.array([20.0, 16.0, 15.8])}}
    cases = {name: curves[name] for name in order}
    assert rf.worst(cases, "gain_db", pick=min) == ("tt", 15.5)
    assert rf.worst(cases, "gain_db", pick=max) == ("tt", 21.0)


def test_worst_refuses_missing_or_bad_figures():
    with pytest.raises(ValueError, match="no figure"):
        rf.worst({"a": {"nf_db": 3.0}, "b": {}}, "nf_db")
    with pytest.raises(ValueError, match="not finite"):
        rf.worst({"a": {"nf_db": 3.0}, "b": {"nf_db": float("nan")}}, "nf_db")
    with pytest.raises(ValueError, match="no cases"):
        rf.worst({}, "nf_db")
    with pytest.raises(ValueError, match="max or min"):
        rf.worst({"a": {"nf_db": 3.0}}, "nf_db", pick=sorted)


def test_touchstone_round_trip(ports, tmp_path):
    import skrf

    f = ports["frequency"]
    s11 = rf.s11(ports["v(rfin)"])
    s21 = rf.s21(ports["v(outp)"], ports["v(outn)"])
    path = rf.touchstone(tmp_path / "lna.s2p", f, s11, s21)
    net = skrf.Network(path)
    assert np.allclose(net.f, f)
    assert np.allclose(net.z0, 50)
    assert np.max(np.abs(net.s[:, 0, 0] - s11)) < 1e-9
    assert np.max(np.abs(net.s[:, 1, 0] - s21)) < 1e-9
    assert not np.any(net.s[:, 0, 1]) and not np.any(net.s[:, 1, 1])
    text = Path(path).read_text()
    assert "S12 = 0 and S22 = 0" in text and "2 v(outp,outn)/EMF" in text


def test_touchstone_refuses_bad_input(tmp_path):
    f = np.array([1e9, 2e9])
    with pytest.raises(ValueError, match="s2p"):
        rf.touchstone(tmp_path / "lna.txt", f, f * 0, f * 0)
    with pytest.raises(ValueError, match="NaN"):
        rf.touchstone(tmp_path / "lna.s2p", f, np.array([0, np.nan]), f * 0)
    with pytest.raises(ValueError, match="increasing"):
        rf.touchstone(tmp_path / "lna.s2p", f[::-1], f * 0, f * 0)
    with pytest.raises(ValueError, match="equal length"):
        rf.touchstone(tmp_path / "lna.s2p", f, f[:1], f * 0)


def write_pins(folder, r_cg=400.0, r_cs=100.0, drop=0.48, v_x=0.45):
    # v(x) = 0.5, v(gcs) = 0.43: gmt = (3.4/0.5)/400 = 17 mS, gm_CS = (6.45/0.43)/100 = 150 mS
    (folder / "rf_op.txt").write_text(f"v_vdd 1.8\nv_outp {1.8 - drop}\nv_outn 1.1\nv_x {v_x}\n")
    (folder / "rf_rcg.txt").write_text(f" frequency v(outp2) v(outp2)\n 1e6 {r_cg} -0.3\n")
    (folder / "rf_rcs.txt").write_text(f" frequency v(outn2) v(outn2)\n 1e6 {r_cs} -0.1\n")
    (folder / "rf_pins.txt").write_text(
        " frequency v(xamp.x) v(xamp.x) v(xamp.gcs) v(xamp.gcs) v(outp2) v(outp2) v(outn2) v(outn2)\n"
        " 1e8 0.3 0.4 0.258 0.344 2.04 2.72 -3.87 -5.16\n")
    return folder


def test_pin_figures_known_answer(tmp_path):
    from hydrant.__main__ import pin_figures
    pins = pin_figures(write_pins(tmp_path))
    assert pins["r_cg"] == pytest.approx(400.0)
    assert pins["r_cs"] == pytest.approx(100.0)
    assert pins["gmt"] == pytest.approx(17e-3, rel=1e-9)
    assert pins["gm_cs"] == pytest.approx(150e-3, rel=1e-9)
    assert pins["coupling"] == pytest.approx(0.86, rel=1e-9)
    # CG current 0.48 V / 400 ohm = 1.2 mA; R_X = 0.45 V / 1.2 mA = 375 ohm
    assert pins["cg_current_ma"] == pytest.approx(1.2, rel=1e-9)
    assert pins["r_x"] == pytest.approx(375.0, rel=1e-9)


def test_pin_figures_refuse_missing_or_garbled_files(tmp_path):
    from hydrant.__main__ import Failed, pin_figures
    write_pins(tmp_path)
    (tmp_path / "rf_rcs.txt").unlink()
    with pytest.raises(ValueError, match="rf_rcs.txt"):
        pin_figures(tmp_path)
    write_pins(tmp_path)
    (tmp_path / "rf_op.txt").write_text("v_vdd 1.8\nv_outp 1.32\nv_outn 1.1\n")
    with pytest.raises(Failed, match="v_x"):
        pin_figures(tmp_path)
    write_pins(tmp_path, drop=-0.1)
    with pytest.raises(Failed, match="out of range"):
        pin_figures(tmp_path)
    write_pins(tmp_path)
    (tmp_path / "rf_pins.txt").write_text(" frequency v(xamp.x) v(xamp.x)\n 1e8 0.3 0.4\n")
    with pytest.raises(ValueError):
        pin_figures(tmp_path)
