"""The bench figures of `python3 -m hydrant` on written waveforms with known answers."""

import math

import numpy as np
import pytest

from hydrant import wave, __main__ as bench

VDD = 1.8
F0 = 400e6


STROBES = [0.8e-6 + 0.1e-6 * k for k in range(11)]   # cmp_clk rising edges, 50 ns high
HELD_MV = [3.0, 3.1, -2.9, 0.5, 2.6, 1.2, 7.0, -4.0, 2.0, -1.0, 2.35]  # holdp - holdn at each strobe


def _cal_file(path, a_p=0.09, a_n=0.08, a_in=0.0178, t_done=2.1e-6, code=21, idd=8e-3, end=3.0e-6, os=11,
              strobes=STROBES, held_mv=HELD_MV, en_drop=None, early=()):
    """A calibration transient with known amplitudes, done edge, code, supply current,
    comparator strobes with a known held difference at each, and offset trim code.
    en_drop = (t0, t1) drops en over [t0, t1); `early` lists (time, held mV) strobes of the
    calibration that the drop aborts, and a time in it named "done" raises done there."""
    t = np.arange(0.0, end, 2.5e-9 / 64)
    s = np.sin(2 * np.pi * F0 * t)
    en = np.where(t < 100e-9, 0.0, VDD)
    if en_drop is not None:
        en[(t >= en_drop[0]) & (t < en_drop[1])] = 0.0
    done = np.where(t < t_done, 0.0, VDD) if t_done is not None else np.zeros_like(t)
    clk = np.zeros_like(t)
    diff = np.zeros_like(t)
    for edge, held in list(early) + list(zip(strobes, held_mv)):
        if edge == "done":
            done[(t >= held) & (t < en_drop[0])] = VDD
            continue
        clk[(t >= edge) & (t < edge + 50e-9)] = VDD
        diff[t >= edge - 40e-9] = held * 1e-3   # the difference settles before the strobe
    cols = {"v(rfin)": a_in * s, "v(outp)": 1.3 + a_p * s, "v(outn)": 1.0 - a_n * s, "v(en)": en, "v(done)": done,
            "i(vdd)": np.full_like(t, -idd), "v(xdut.xa.holdp)": 0.5 + diff / 2, "v(xdut.xa.holdn)": 0.5 - diff / 2,
            "v(xdut.cmp_clk)": clk}
    for k in range(5):
        cols[f"v(code{k})"] = np.full_like(t, VDD * ((code >> k) & 1))
    for k in range(6):
        cols[f"v(xdut.os{k})"] = np.full_like(t, VDD * ((os >> k) & 1))
    names = ["time", *cols]
    with open(path, "w") as fh:
        fh.write(" ".join(names) + "\n")
        for row in zip(t, *cols.values()):
            fh.write(" ".join(f"{x:.12e}" for x in row) + "\n")


@pytest.fixture(autouse=True)
def _supply(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))


def test_cal_known_answer(tmp_path):
    print("cal: known amplitudes, strobes and codes")
    _cal_file(tmp_path / "cal.txt")
    got = bench.cal(str(tmp_path))
    assert got["cal_time_us"] == pytest.approx(2.0, abs=1e-3)
    assert got["imbalance_db"] == pytest.approx(20 * math.log10(0.09 / 0.08), abs=1e-3)
    # outp and outn in antiphase: the differential amplitude is their sum
    assert got["gain_db"] == pytest.approx(20 * math.log10(0.17 / 0.0178), abs=1e-3)
    assert got["power_mw"] == pytest.approx(8e-3 * VDD * 1e3, rel=1e-6)
    assert got["code"] == 21
    assert got["code_margin"] == 10
    assert got["os_code"] == 11
    assert got["os_margin"] == 11
    for k in range(6):
        assert got[f"zero_diff_mv_{k + 1}"] == pytest.approx(HELD_MV[k], abs=1e-6)
    for k in range(5):
        # the trim strobes are bits 4 down to 0, in that order, and keep the sign of p - n
        assert got[f"trim_diff_mv_b{4 - k}"] == pytest.approx(HELD_MV[6 + k], abs=1e-6)
    assert got["residue_mv"] == pytest.approx(HELD_MV[10] - HELD_MV[5], abs=1e-6)


@pytest.mark.parametrize("code, margin", [(3, 3), (28, 3), (0, 0), (31, 0), (16, 15)])
def test_cal_code_margin_from_both_ends(tmp_path, code, margin):
    print(f"cal: code margin at code {code}")
    _cal_file(tmp_path / "cal.txt", code=code)
    assert bench.cal(str(tmp_path))["code_margin"] == margin


def test_cal_os_code_uses_the_sixth_bit(tmp_path):
    print("cal: os code 101101")
    _cal_file(tmp_path / "cal.txt", os=45)
    assert bench.cal(str(tmp_path))["os_code"] == 45


@pytest.mark.parametrize("os, margin", [(1, 1), (62, 1), (0, 0), (63, 0), (32, 31)])
def test_cal_os_margin_from_both_ends(tmp_path, os, margin):
    print(f"cal: offset trim margin at os {os}")
    _cal_file(tmp_path / "cal.txt", os=os)
    assert bench.cal(str(tmp_path))["os_margin"] == margin


def test_cal_counts_from_the_last_rise_of_en(tmp_path):
    print("cal: re-enable mid-calibration")
    aborted = [(0.3e-6, 9.0), (0.4e-6, -9.0), (0.5e-6, 9.0)]
    strobes = [edge + 0.7e-6 for edge in STROBES]
    _cal_file(tmp_path / "cal.txt", strobes=strobes, t_done=2.8e-6, end=3.7e-6, en_drop=(0.6e-6, 0.7e-6),
              early=aborted)
    got = bench.cal(str(tmp_path))
    assert got["cal_time_us"] == pytest.approx(2.1, abs=1e-3)
    assert got["zero_diff_mv_1"] == pytest.approx(HELD_MV[0], abs=1e-6)
    assert got["trim_diff_mv_b0"] == pytest.approx(HELD_MV[10], abs=1e-6)


def test_cal_fails_when_done_rose_only_before_the_last_rise_of_en(tmp_path):
    print("cal: done from an earlier calibration only")
    _cal_file(tmp_path / "cal.txt", t_done=None, end=3.7e-6, en_drop=(2.4e-6, 2.5e-6), early=[("done", 2.2e-6)])
    with pytest.raises(bench.Failed, match="done never rises"):
        bench.cal(str(tmp_path))


@pytest.mark.parametrize("keep", [10, 12])
def test_cal_fails_on_a_missing_or_extra_strobe(tmp_path, keep):
    print(f"cal: {keep} strobes")
    strobes = STROBES[:keep] if keep < 11 else STROBES + [1.88e-6]
    _cal_file(tmp_path / "cal.txt", strobes=strobes, held_mv=HELD_MV + [1.0])
    with pytest.raises(bench.Failed, match=f"{keep} comparator strobes"):
        bench.cal(str(tmp_path))


def test_cal_imbalance_is_symmetric(tmp_path):
    print("cal: imbalance with outn the larger")
    _cal_file(tmp_path / "cal.txt", a_p=0.08, a_n=0.09)
    assert bench.cal(str(tmp_path))["imbalance_db"] == pytest.approx(20 * math.log10(0.09 / 0.08), abs=1e-3)


def test_cal_fails_when_done_never_rises(tmp_path):
    print("cal: done never rises")
    _cal_file(tmp_path / "cal.txt", t_done=None)
    with pytest.raises(bench.Failed, match="done never rises"):
        bench.cal(str(tmp_path))


def test_cal_fails_when_done_comes_too_late(tmp_path):
    print("cal: done too late for the after-done window")
    _cal_file(tmp_path / "cal.txt", t_done=2.95e-6)
    with pytest.raises(bench.Failed, match="periods after done"):
        bench.cal(str(tmp_path))


def test_cal_fails_on_missing_file(tmp_path):
    print("cal: no cal.txt")
    with pytest.raises(ValueError):
        bench.cal(str(tmp_path))


def test_cli_exit_code_and_lines(tmp_path, capsys):
    _cal_file(tmp_path / "cal.txt")
    assert bench.main(["cal", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "code = 21" in out and "cal_time_us = " in out and "code_margin = 10" in out
    (tmp_path / "cal.txt").write_text("time v(outp)\n0 1\n1e-9 garbled\n")
    assert bench.main(["cal", str(tmp_path)]) == 1


def _s11_files(folder, r_in_by_code):
    """A resistive input (no reactance but the 21.8 pF Cin) for each code."""
    f = np.linspace(0.4e9, 2.45e9, 42)
    c_in = 21.8e-12
    for code, r_in in r_in_by_code.items():
        z = r_in + 1 / (2j * np.pi * f * c_in)
        v_in = z / (z + 50)
        v_x = v_in * r_in / z
        cols = [f, v_in, v_x, 3 * v_x, -3 * v_x]
        with open(folder / f"s11_c{code}", "w") as fh:
            fh.write("frequency v(rfin) v(rfin) v(xdut.x) v(xdut.x) v(outp) v(outp) v(outn) v(outn)\n")
            for i in range(f.size):
                parts = [f"{f[i]:.12e}"] + [f"{c[i].real:.12e} {c[i].imag:.12e}" for c in cols[1:]]
                fh.write(" ".join(parts) + "\n")
    return f


@pytest.mark.parametrize("order", [(40, 50, 60), (60, 50, 40)])
def test_s11_worst_code_in_both_orders(tmp_path, order):
    _s11_files(tmp_path, dict(zip((0, 16, 31), order)))
    got = bench.s11(str(tmp_path))
    # with Cin's -j18 ohm in series at 0.4 GHz, |S11| of 40 ohm (0.224) is above that of 60 ohm (0.185)
    assert got["s11_worst_code"] == (0, 16, 31)[order.index(40)]
    z = 40 + 1 / (2j * np.pi * 0.4e9 * 21.8e-12)
    assert got["s11_max_db"] == pytest.approx(20 * math.log10(abs((z - 50) / (z + 50))), abs=1e-6)
    assert (tmp_path / "hydrant_lna_code16.s2p").exists()


def test_s11_fails_on_missing_code(tmp_path):
    _s11_files(tmp_path, {0: 50, 16: 50})
    with pytest.raises(ValueError):
        bench.s11(str(tmp_path))


def test_keyvalues_rejects_garbled(tmp_path):
    (tmp_path / "op.txt").write_text("gm_cs 0.07\nr_cg nan\n")
    with pytest.raises(ValueError, match="garbled"):
        wave.read_keyvalues(str(tmp_path / "op.txt"))
