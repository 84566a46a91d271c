"""hydrant.noise: noise figure and the noise-factor budget, against hand cases and ngspice .noise."""

import math
from pathlib import Path

import numpy as np
import pytest
from scipy.constants import k

from hydrant import noise, wave

CASES = Path(__file__).parent / "cases"

# the three parameter sets of nc_ideal.cir, in its order (change both together)
NC_SETS = [
    dict(gmt=20e-3, gm_cg=17e-3, gm_cs=60e-3, r_cg=350, r_cs=116.6666667, r_x=1e15, r_b=1e15, rg=5, gamma=1.2),
    dict(gmt=17e-3, gm_cg=14.5e-3, gm_cs=55e-3, r_cg=370, r_cs=114.3636364, r_x=400, r_b=2e3, rg=8, gamma=1.3),
    dict(gmt=25e-3, gm_cg=21e-3, gm_cs=40e-3, r_cg=300, r_cs=300, r_x=330, r_b=1e3, rg=20, gamma=2.0),
]
# budget term -> the ngspice device whose output noise it is
DEVICE = {"source": "rs", "r_x": "rx", "r_b": "rb", "r_cg": "rcg", "r_cs": "rcs",
          "cs_gate": "rg", "cs_channel": "rncs", "cg_channel": "rncg"}


def test_nf_of_known_densities():
    e_rs = math.sqrt(4 * k * 290 * 50)   # the source resistor alone: F = 1
    assert noise.nf_db(e_rs) == pytest.approx(0.0, abs=1e-12)
    assert noise.nf_db(2 * e_rs) == pytest.approx(6.0206, abs=1e-4)
    assert noise.nf_db(e_rs * math.sqrt(2), rs=50, t0=290) == pytest.approx(3.0103, abs=1e-4)
    assert noise.nf_db(np.array([e_rs, 2 * e_rs])) == pytest.approx([0.0, 6.0206], abs=1e-4)
    for bad in (0.0, -1e-9, float("nan"), np.array([1e-9, np.inf])):
        with pytest.raises(ValueError):
            noise.nf_db(bad)


def test_nf_of_ngspice_matched_load():
    # noise_match.cir: source at 290 K, 50 ohm load at 300.15 K: F = 1 + 300.15/290
    d = wave.read(CASES / "noise_match.txt", ["inoise_spectrum"])
    nf = noise.nf_db(d["inoise_spectrum"])
    assert nf == pytest.approx(10 * math.log10(1 + 300.15 / 290), abs=1e-4)


def test_spec_formula_as_written():
    # 1 + 5/50 + 1.2/(0.06*50) + 50/350 + 1/(0.06*350)
    assert noise.spec_formula(rg=5, rs=50, gamma=1.2, gm_cs=60e-3, r=350) == pytest.approx(
        1 + 0.1 + 0.4 + 1 / 7 + 1 / 21, rel=1e-12)


def test_budget_hand_case_is_the_spec_formula():
    # gmt = 1/Rs, no R_X or R_B, balance gm_CS R_CS = gmt R_CG (here also the cancellation point)
    gmt, gm_cs, r_cg = 1 / 50, 60e-3, 350.0
    b = noise.budget(gmt=gmt, gm_cg=17e-3, gm_cs=gm_cs, r_cg=r_cg, r_cs=gmt * r_cg / gm_cs,
                     r_x=math.inf, r_b=math.inf, rg=5, gamma=1.2)
    assert b["F"] == pytest.approx(noise.spec_formula(5, 50, 1.2, gm_cs, r_cg), rel=1e-12)
    assert b["cg_channel"] == pytest.approx(0.0, abs=1e-15)
    assert b["cs_gate"] == pytest.approx(5 / 50, rel=1e-12)
    assert b["r_cg"] == pytest.approx(50 / 350, rel=1e-12)
    assert b["r_cs"] == pytest.approx(1 / (gm_cs * r_cg), rel=1e-12)
    assert b["nf_db"] == pytest.approx(10 * math.log10(b["F"]), rel=1e-12)


def test_cg_noise_cancels_at_its_own_point_not_at_balance():
    # cancellation: gm_CS R_CS = R_CG (1/Rs + 1/R_X + 1/R_B), whatever gmt
    common = dict(gm_cg=14e-3, gm_cs=55e-3, r_cg=370.0, r_x=400.0, r_b=2e3, rg=8, gamma=1.3)
    for gmt in (15e-3, 17e-3, 30e-3):
        r_cs = common["r_cg"] * (1 / 50 + 1 / 400 + 1 / 2e3) / common["gm_cs"]
        b = noise.budget(gmt=gmt, r_cs=r_cs, **common)
        assert b["cg_channel"] == pytest.approx(0.0, abs=1e-15)
        assert noise.budget(gmt=gmt, r_cs=1.05 * r_cs, **common)["cg_channel"] > 1e-4
    balanced = noise.budget(gmt=17e-3, r_cs=17e-3 * 370 / 55e-3, **common)
    assert 0.005 < balanced["cg_channel"] < 0.1


@pytest.mark.parametrize("n", [1, 2, 3])
def test_budget_terms_match_ngspice(n):
    # nc_ideal.cir: each term is that device's output noise over the source resistor's
    d = wave.read(CASES / f"nc_ideal_{n}.txt")
    b = noise.budget(**NC_SETS[n - 1])
    on_rs = d["onoise_rs"][0] ** 2
    for term, device in DEVICE.items():
        assert b[term] == pytest.approx(d[f"onoise_{device}"][0] ** 2 / on_rs, rel=1e-5, abs=1e-9), term
    assert b["nf_db"] == pytest.approx(noise.nf_db(d["inoise_spectrum"][0]), abs=1e-4)


def test_budget_refuses_bad_values():
    good = NC_SETS[1]
    for name, value in (("gmt", 0.0), ("gm_cs", -1e-3), ("r_cg", math.nan), ("r_x", 0.0),
                        ("rg", -1.0), ("gamma", math.inf), ("r_b", -5.0)):
        with pytest.raises(ValueError, match=name):
            noise.budget(**{**good, name: value})


def test_budget_coupling_scales_the_cs_path():
    # halving the coupling and doubling gm_CS leaves the signal and the CG term alone, but
    # doubles the CS channel noise (it follows the device's own gm)
    base = dict(gmt=17e-3, gm_cg=15e-3, gm_cs=60e-3, r_cg=370, r_cs=120, r_x=400, r_b=5e3, rg=2, gamma=1.6)
    one = noise.budget(**base)
    half = noise.budget(**{**base, "gm_cs": 120e-3}, coupling=0.5)
    assert half["cg_channel"] == pytest.approx(one["cg_channel"], rel=1e-12)
    assert half["r_cg"] == pytest.approx(one["r_cg"], rel=1e-12)
    assert half["cs_channel"] == pytest.approx(2 * one["cs_channel"], rel=1e-12)
    assert half["cs_gate"] == pytest.approx(4 * one["cs_gate"], rel=1e-12)


def test_budget_cg_gamma_and_flicker():
    base = dict(gmt=17e-3, gm_cg=15e-3, gm_cs=60e-3, r_cg=370, r_cs=120, r_x=400, r_b=5e3, rg=2, gamma=1.6)
    plain = noise.budget(**base)
    both = noise.budget(**base, gamma_cg=3.2, flicker=0.25)
    assert plain["cs_flicker"] == 0.0
    assert both["cs_flicker"] == pytest.approx(0.25 * plain["cs_channel"], rel=1e-12)
    assert both["cg_channel"] == pytest.approx(2 * plain["cg_channel"], rel=1e-12)
    assert both["F"] == pytest.approx(plain["F"] + plain["cg_channel"] + both["cs_flicker"], rel=1e-12)
    # cancellation point with a coupling: c gm_CS R_CS = R_CG (1/Rs + 1/R_X + 1/R_B)
    c = 0.85
    r_cs = 370 * (1 / 50 + 1 / 400 + 1 / 5e3) / (c * 60e-3)
    assert noise.budget(**{**base, "r_cs": r_cs}, coupling=c)["cg_channel"] == pytest.approx(0.0, abs=1e-15)
    for name, value in (("coupling", 0.0), ("gamma_cg", -1.0), ("flicker", -0.1), ("flicker", math.nan)):
        with pytest.raises(ValueError, match=name):
            noise.budget(**base, **{name: value})


RAW = """Title: * test
Date: today
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: {count}
No. Points: 1
Variables:
{names}
Values:
 0\t{values}
"""


def write_raw(path, vectors):
    names = "\n".join(f"\t{k}\t{name}\tvoltage-density" for k, name in enumerate(vectors))
    values = "\n\t".join(f"{v:.15e}" for v in vectors.values())
    path.write_text(RAW.format(count=len(vectors), names=names, values=values))
    return path


def split_case():
    # a one-point noise plot with device vectors, for the raw-file reader
    e = 4.0 * k * 290 * 50
    return {
        "frequency": 2.45e9,
        "inoise_spectrum": math.sqrt(2 * e),
        "onoise.m.xamp.xcore.xmcs.msky130_fd_pr__nfet_01v8": math.sqrt(8e-18),
        "onoise.m.xamp.xcore.xmcs.msky130_fd_pr__nfet_01v8.1overf": math.sqrt(2e-18),
        "onoise.m.xamp.xcore.xmcs.msky130_fd_pr__nfet_01v8.id": math.sqrt(6e-18),
        "onoise_r.xamp.xcore.xrcg1.rbody": math.sqrt(3e-18),
        "onoise_r.xamp.xcore.xrcg1.rbody_thermal": math.sqrt(3e-18),
        "onoise_r.xamp.xcore.xrcg1.rhead": math.sqrt(1e-18),
        "onoise_r.xamp.xin.xrx1.rbody": math.sqrt(2e-18),
        "onoise.m.xamp.xcore.x17.msky130_fd_pr__nfet_01v8": math.sqrt(1e-18),
        "onoise.m.xamp.xbias.xmrcs[0].msky130_fd_pr__nfet_01v8": math.sqrt(1e-18),
        "onoise.m.xdut.xcore.xmcs.msky130_fd_pr__nfet_01v8": 1.0,
        "onoise_spectrum": 4e-9,
    }


def test_read_raw_refuses_bad_files(tmp_path):
    with pytest.raises(ValueError, match="cannot read"):
        wave.read_raw(tmp_path / "absent.raw")
    good = write_raw(tmp_path / "n.raw", split_case()).read_text()
    (tmp_path / "short.raw").write_text(good.rsplit("\n", 3)[0] + "\n")
    with pytest.raises(ValueError, match="values"):
        wave.read_raw(tmp_path / "short.raw")
    (tmp_path / "text.raw").write_text(good.replace("4.000000000000000e-09", "four"))
    with pytest.raises(ValueError, match="numeric"):
        wave.read_raw(tmp_path / "text.raw")
    (tmp_path / "count.raw").write_text(good.replace("No. Variables: 13", "No. Variables: 14"))
    with pytest.raises(ValueError):
        wave.read_raw(tmp_path / "count.raw")


def test_budget_circuit_noise_follows_its_temperature():
    base = dict(gmt=17e-3, gm_cg=15e-3, gm_cs=60e-3, r_cg=370, r_cs=120, r_x=400, r_b=5e3, rg=2, gamma=1.6)
    cold = noise.budget(**base)
    hot = noise.budget(**base, temperature=2 * noise.T0)
    assert hot["source"] == cold["source"] == 1.0
    assert hot["F"] - 1 == pytest.approx(2 * (cold["F"] - 1), rel=1e-12)
    assert hot["r_x"] == pytest.approx(2 * cold["r_x"], rel=1e-12)
    with pytest.raises(ValueError, match="temperature"):
        noise.budget(**base, temperature=0.0)
