"""Controller calibration around the Verilog-A model."""

import os
import stat
import sys
from pathlib import Path

import pytest

CTRL = Path(__file__).resolve().parent.parent / "benches" / "ctrl"
sys.path.insert(0, str(CTRL))

import model_cal  # noqa: E402
import model_cal_record  # noqa: E402

PARAMS = {"g1": 0.02, "rcg": 250.0, "acs": 5.0, "code_ref": 16.0, "dac_fixed": 31.0, "gm_law": 0.5,
          "fcg": 3e9, "fcs": 3e9, "ftone": 400e6, "imbalance_db": 0.0, "det_offset": 0.0, "os_lsb": 0.8e-3,
          "os_release": 0.5}

LOG = """Circuit: * model_cal
t_done              =  2.425510e-06
done_us = 2.32541
code = {code}
os = {os}
"""


def _deck(**changes):
    params = dict(PARAMS, **changes)
    lines = ["* model_cal test deck"] + [f".param {name}={value!r}" for name, value in params.items()]
    lines.append('.model c d_cosim simulation="$ROOT/build/cosim/cal_ctrl_cosim.so"')
    return "\n".join(lines) + "\n"


def _case(folder, log=None, **changes):
    folder.mkdir(parents=True)
    (folder / model_cal.DECK_NAME).write_text(_deck(**changes))
    if log is not None:
        (folder / model_cal.LOG_NAME).write_text(log)
        (folder / model_cal.SECONDS_NAME).write_text("1.25\n")
    return folder


def test_balance_known_answers():
    print("model_cal: balance code from the model's equations")
    assert model_cal.balance(PARAMS) == pytest.approx((16.0, 16))
    # +1.5 dB on the CS path: (31 + c)/47 = 10^(-1.5/10) with gm_law 0.5, 10^(-1.5/20) with 1
    exact, code = model_cal.balance(dict(PARAMS, imbalance_db=1.5))
    assert exact == pytest.approx(2.2734, abs=1e-3) and code == 2
    exact, code = model_cal.balance(dict(PARAMS, imbalance_db=1.5, gm_law=1.0))
    assert exact == pytest.approx(8.546, abs=1e-3) and code == 9
    # a CS pole at 800 MHz costs 1/1.118 at 400 MHz: the code must rise, not fall
    exact, code = model_cal.balance(dict(PARAMS, fcs=800e6, fcg=1e15))
    assert exact == pytest.approx(27.75, abs=1e-3) and code == 28
    exact, code = model_cal.balance(dict(PARAMS, fcg=800e6, fcs=1e15))
    assert exact == pytest.approx(6.6, abs=1e-3) and code == 7
    # beyond the DAC: the nearest end
    assert model_cal.balance(dict(PARAMS, imbalance_db=-3.0))[1] == 31
    assert model_cal.balance(dict(PARAMS, imbalance_db=3.0))[1] == 0


def test_balance_needs_every_parameter():
    print("model_cal: balance without gm_law fails")
    params = dict(PARAMS)
    del params["gm_law"]
    with pytest.raises(model_cal.RunError):
        model_cal.balance(params)


def test_deck_params_and_case_deck():
    print("model_cal: deck parameters, case values and root")
    text = _deck()
    assert model_cal.deck_params(text)["fcs"] == 3e9
    case = model_cal.case_deck(text, "/proj", 0.7, -2.6e-3)
    params = model_cal.deck_params(case)
    assert params["imbalance_db"] == 0.7 and params["det_offset"] == -2.6e-3
    assert "/proj/build/cosim/cal_ctrl_cosim.so" in case and "$ROOT" not in case
    with pytest.raises(model_cal.RunError):
        model_cal.deck_params(text + ".param acs=five\n")
    with pytest.raises(model_cal.RunError):
        model_cal.case_deck(text.replace(".param det_offset", "* det_offset"), "/proj", 0.0, 0.0)


def test_log_figures():
    print("model_cal: figures from an ngspice log, garbled ones refused")
    assert model_cal.log_figures(LOG.format(code=18, os=15)) == {"done_us": 2.32541, "code": 18, "os": 15}
    for garbled in (LOG.format(code="", os=15), LOG.format(code=32, os=15), LOG.format(code=16.5, os=15),
                    LOG.format(code="nan", os=15), LOG.format(code=18, os=15).replace("os = 15", ""),
                    LOG.format(code=18, os=15) + "code = 18\n", LOG.format(code=18, os=64), LOG.format(code=18, os=15).replace("2.32541", "")):
        with pytest.raises(model_cal.RunError):
            model_cal.log_figures(garbled)


def test_evaluate_and_residual(tmp_path):
    print("model_cal: one case judged against its own deck")
    near = model_cal.evaluate(_case(tmp_path / "near", LOG.format(code=17, os=28), det_offset=-2.6e-3))
    assert not near["miss"] and near["steps"] == 1 and near["seconds"] == 1.25
    # 0.6 mV above the threshold after zeroing, half a 0.8 mV step less in the search
    assert near["residual"] == pytest.approx(0.2e-3)
    far = model_cal.evaluate(_case(tmp_path / "far", LOG.format(code=14, os=32), det_offset=0.3e-3))
    assert far["miss"] and far["steps"] == -2
    lost = model_cal.evaluate(_case(tmp_path / "lost"))
    assert lost["miss"] and "no log" in lost["error"]
    bare = _case(tmp_path / "bare", LOG.format(code=17, os=28))
    (bare / model_cal.DECK_NAME).write_text(_deck().replace(".param os_release", "* os_release"))
    assert "os_release" in model_cal.evaluate(bare)["error"]
    gone = model_cal.evaluate(tmp_path / "gone")
    assert gone["miss"] and gone["error"]


def test_in_trim_range():
    print("model_cal: trim range ends")
    assert model_cal.in_trim_range(12.8e-3, 0.4e-3)
    assert not model_cal.in_trim_range(-12.8e-3, 0.4e-3)
    assert model_cal.in_trim_range(-12.79e-3, 0.4e-3)
    assert not model_cal.in_trim_range(12.81e-3, 0.4e-3)


def test_worst_both_orders():
    print("model_cal: farthest case in either order, a failed run farthest of all")
    small = {"case": "a", "error": None, "steps": 1}
    large = {"case": "b", "error": None, "steps": -3}
    assert model_cal.worst([small, large])["case"] == "b"
    assert model_cal.worst([large, small])["case"] == "b"
    failed = {"case": "c", "error": "no code line"}
    assert model_cal.worst([small, failed, large])["case"] == "c"
    assert model_cal.worst([]) is None


def _fake_ngspice(folder, body):
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text("#!/bin/sh\n" + body)
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    return folder


def test_short_run_known_answer(tmp_path, monkeypatch, capsys):
    print("model_cal: short run with an ngspice that always reports code 16")
    bin_folder = _fake_ngspice(tmp_path / "bin", "printf 'done_us = 2.3\\ncode = 16\\nos = 32\\n'\n")
    monkeypatch.setenv("PATH", f"{bin_folder}{os.pathsep}{os.environ['PATH']}")
    assert model_cal.main(["short", "--root", str(tmp_path), "--out", str(tmp_path / "out")]) == 0
    out = capsys.readouterr().out
    # balance codes 31 31 24 24 16 16 7 7 0 0 at fcg 3.2 GHz, fcs 2.8 GHz (the +-1.5 dB pairs beyond the
    # DAC, clamped): only the 0 dB pair is near 16
    assert "model_cal_misses = 8\n" in out
    assert "model_cal_worst_steps = 16\n" in out


def test_short_run_without_ngspice_fails(tmp_path, monkeypatch, capsys):
    print("model_cal: no ngspice, every case a miss and the run fails")
    monkeypatch.setenv("PATH", str(tmp_path / "nowhere"))
    assert model_cal.main(["short", "--root", str(tmp_path), "--out", str(tmp_path / "out")]) == 1
    out = capsys.readouterr().out
    assert f"model_cal_misses = {len(model_cal.SHORT_CASES)}\n" in out
    assert "model_cal_worst_steps" not in out


def test_short_run_with_crashing_ngspice_fails(tmp_path, monkeypatch, capsys):
    print("model_cal: ngspice that crashes before its figures")
    bin_folder = _fake_ngspice(tmp_path / "bin", "echo 'Error: unknown model hydrant_lna'; exit 1\n")
    monkeypatch.setenv("PATH", f"{bin_folder}{os.pathsep}{os.environ['PATH']}")
    assert model_cal.main(["short", "--root", str(tmp_path), "--out", str(tmp_path / "out")]) == 1
    assert f"model_cal_misses = {len(model_cal.SHORT_CASES)}\n" in capsys.readouterr().out


def test_record_known_answer(tmp_path):
    print("model_cal_record: one miss, one run without a code, one case not run")
    out = tmp_path / "sweep"
    imbalances, offsets = [0.0, 1.5], [-2.6e-3, 0.3e-3]
    _case(out / model_cal.case_name(0.0, -2.6e-3), LOG.format(code=17, os=28), det_offset=-2.6e-3)
    _case(out / model_cal.case_name(0.0, 0.3e-3), LOG.format(code=19, os=32), det_offset=0.3e-3)
    _case(out / model_cal.case_name(1.5, -2.6e-3), "Error: no figures\n", imbalance_db=1.5, det_offset=-2.6e-3)
    (out / model_cal.SUMMARY_NAME).write_text("jobs = 3\nseconds = 12.0\n")
    text = "\n".join(model_cal_record.record("make model-cal", "abc1234", str(out), imbalances, offsets))
    assert "started at commit abc1234" in text
    assert "Runs: 4; with a code: 2; without a code: 2." in text
    assert "Misses: 3 (1 of 2 runs with the offset inside the trim range, 0 of 0 beyond it, 2 without a code)." in text
    assert "Farthest: +3 steps (imbalance_+0.00_offset_+0.30)." in text
    assert "| +0.00 | +0.30 | 19 | 16 | 16.00 | +3 | 32 | -0.10 | 2.325 | 1.2 | MISS |" in text
    assert "| +1.50 | +0.30 | | | | | | | | failed: not run |" in text
    assert "failed: no done_us line" in text
    assert "12 s in all with 3 ngspice processes at once" in text
    misses = text.split("## Misses")[1].split("## Every case")[0]
    assert misses.count("| MISS |") == 1 and misses.count("failed:") == 2


def test_record_farthest_both_orders(tmp_path):
    print("model_cal_record: farthest case whichever comes first")
    for first, second in ((15, 19), (19, 15)):
        out = tmp_path / f"sweep_{first}"
        _case(out / model_cal.case_name(0.0, -2.6e-3), LOG.format(code=first, os=28), det_offset=-2.6e-3)
        _case(out / model_cal.case_name(0.0, 0.3e-3), LOG.format(code=second, os=32), det_offset=0.3e-3)
        text = "\n".join(model_cal_record.record("make model-cal", "abc1234", str(out), [0.0], [-2.6e-3, 0.3e-3]))
        assert "Farthest: +3 steps" in text
