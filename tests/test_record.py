"""Long-run records."""

import importlib.util
import math
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "benches" / "long" / "record.py"
spec = importlib.util.spec_from_file_location("record", SCRIPT)
record = importlib.util.module_from_spec(spec)
spec.loader.exec_module(record)


def _run(folder, figures, deck_lines=()):
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("\n".join(["Note: transient", *deck_lines]) + "\n")
    (folder / "post.log").write_text("".join(f"{name} = {value}\n" for name, value in figures.items()))


def _samples(spec_folder, corner, pairs, os_code=32):
    for index, (outp, outn, before, code) in enumerate(pairs, start=1):
        after = abs(20 * math.log10(outp / outn))
        _run(spec_folder / "cal" / f"{corner}_sample_{index}",
             {"amp_outp_mv": outp, "amp_outn_mv": outn, "imbalance_db": after, "imbalance_before_db": before,
              "code": code, "os_code": os_code, "code_margin": min(code, 31 - code),
              "os_margin": min(os_code, 63 - os_code), "cal_time_us": 2.3255})


def test_mismatch_known_answer(tmp_path, capsys):
    print("record: two samples, signed mean and loss against the untrimmed part")
    spec_folder = tmp_path / "spec"
    # outp 1% above outn (+0.0864 dB), then 2% below (-0.1755 dB)
    _samples(spec_folder, "tt", [(101.0, 100.0, 0.5, 20), (98.0, 100.0, 0.05, 29)])
    assert record.main(["mismatch", "make mismatch", str(spec_folder)]) == 0
    out = capsys.readouterr().out
    assert "| cal | tt_sample_1 | 20 |" in out
    assert "mean signed imbalance -0.045 dB" in out
    assert "outp below outn in 1" in out
    # sample 2 loses 0.1755 - 0.05 = 0.1255 dB, more than one 0.07 dB step
    assert "most lost against the untrimmed part +0.125 dB" in out and "NOT MET" in out
    # code 29 leaves 2 codes to the top of the DAC
    assert "least code margin 2 (at least 3: NOT MET)" in out


def test_mismatch_corners_judged_apart(tmp_path, capsys):
    print("record: two corners, each with its own code step, imbalance limit and offset-trim margin")
    spec_folder = tmp_path / "spec"
    # tt: 0.0864 dB after, 0.03 before: 0.056 dB lost, within the 0.07 dB step
    _samples(spec_folder, "tt", [(101.0, 100.0, 0.03, 16)])
    # ss_hot: 0.0864 dB after, 0.02 before: 0.066 dB lost, more than its 0.05 dB step; then
    # outp 15% above outn, 1.214 dB, over the 1.0 dB limit, with os 61 (margin 2)
    _samples(spec_folder, "ss_hot", [(101.0, 100.0, 0.02, 20), (115.0, 100.0, 1.5, 22)], os_code=61)
    assert record.main(["mismatch", "make mismatch", str(spec_folder)]) == 0
    out = capsys.readouterr().out
    tt = next(line for line in out.splitlines() if line.startswith("tt:"))
    hot = next(line for line in out.splitlines() if line.startswith("ss_hot:"))
    assert "worst |imbalance| 0.086 dB (at most 1: met)" in tt
    assert "worse by more than one code step in 0 (one code step 0.07 dB: met)" in tt
    assert "least offset-trim margin 31 (goal 3: met)" in tt
    assert "worst |imbalance| 1.214 dB (at most 1: NOT MET)" in hot
    assert "worse by more than one code step in 1 (one code step 0.05 dB: NOT MET)" in hot
    assert "least offset-trim margin 2 (goal 3: NOT MET)" in hot


def test_phases_spread_both_orders(tmp_path, capsys):
    print("record: tone phases, code spread in either order")
    for codes, verdict in (((16, 19), "NOT MET"), ((19, 18), "met")):
        spec_folder = tmp_path / f"spec_{codes[0]}_{codes[1]}"
        for phase, code in zip((0, 45), codes):
            _run(spec_folder / "cal" / f"tt_tone_phase_{phase}.0", {"code": code, "imbalance_db": 0.1})
        assert record.main(["phases", "make phases", str(spec_folder)]) == 0
        out = capsys.readouterr().out
        assert f"tt: codes found {codes[0]}, {codes[1]}; spread {abs(codes[0] - codes[1])} (at most 1 step allowed): {verdict}." in out


def test_phases_spread_by_corner(tmp_path, capsys):
    print("record: tone phases at two corners, each spread on its own")
    spec_folder = tmp_path / "spec"
    for phase, tt_code, hot_code in ((0, 16, 20), (45, 17, 24)):
        _run(spec_folder / "cal" / f"tt_tone_phase_{phase}.0", {"code": tt_code, "imbalance_db": 0.1})
        _run(spec_folder / "cal" / f"ss_hot_tone_phase_{phase}.0", {"code": hot_code, "imbalance_db": 0.1})
    assert record.main(["phases", "make phases", str(spec_folder)]) == 0
    out = capsys.readouterr().out
    assert "tt: codes found 16, 17; spread 1 (at most 1 step allowed): met." in out
    assert "ss_hot: codes found 20, 24; spread 4 (at most 1 step allowed): NOT MET." in out


def test_failed_run_stays_in_the_table(tmp_path, capsys):
    print("record: a run without figures is listed as failed")
    spec_folder = tmp_path / "spec"
    _run(spec_folder / "cal" / "tt", {"code": 16})
    broken = spec_folder / "cal" / "tt_sample_1"
    broken.mkdir(parents=True)
    (broken / "post.log").write_text("hydrant cal: done never rises\n")
    assert record.main(["mismatch", "make mismatch", str(spec_folder)]) == 0
    out = capsys.readouterr().out
    assert "| cal | tt_sample_1 | failed: hydrant cal: done never rises |" in out
    assert "Runs: 2; with figures: 1." in out


def test_missing_folder_fails(tmp_path):
    print("record: a missing or empty spec folder fails")
    assert record.main(["phases", "make phases", str(tmp_path / "absent")]) == 1
    (tmp_path / "empty").mkdir()
    assert record.main(["phases", "make phases", str(tmp_path / "empty")]) == 1


def test_unknown_record_name_is_refused(tmp_path):
    print("record: an unknown record name is refused")
    with pytest.raises(SystemExit):
        record.main(["sweep", "make sweep", str(tmp_path)])


def _corners(spec_folder, gains, s11s):
    for corner, gain, s11 in zip(("tt", "ss_cold", "ss_hot", "ff_cold"), gains, s11s):
        _run(spec_folder / "rf" / corner, {"gain_min_db": gain, "gain_2g45_db": gain + 0.5, "nf_db": 4.0,
                                           "nf_0p4_db": 4.2}, deck_lines=["code_at_done = 16"])
        _run(spec_folder / "s11" / corner, {"s11_max_db": s11, "s11_worst_code": 31, "cx_max_ff": 750})


def test_curves_known_answer(tmp_path, capsys):
    print("record: curves, code read from the deck's log and the worst of each figure")
    spec_folder = tmp_path / "spec"
    _corners(spec_folder, (14.7, 14.9, 13.4, 16.0), (-10.2, -10.2, -9.9, -10.4))
    assert record.main(["curves", "make curves", "--commit", "abc1234", str(spec_folder)]) == 0
    out = capsys.readouterr().out
    assert "started at commit abc1234" in out
    assert "| rf | ss_hot | 16 | 13.4 | 13.9 | 4 | 4.2 |  |  |  |" in out
    assert "| s11 | ff_cold |  |  |  |  |  | -10.4 | 31 | 750 |" in out
    assert "Least gain over 0.4-2.45 GHz: 13.40 dB at ss_hot (at least 12: met)." in out
    assert "Greatest S11 over the band and codes 0, 16, 31: -9.90 dB at ss_hot (at most -8: met)." in out


def test_curves_worst_both_orders(tmp_path, capsys):
    print("record: curves, the worst corner found in either order")
    for gains, s11s, gain_at, s11_at in (((11.5, 13.0, 14.0, 15.0), (-7.5, -9.0, -9.5, -10.0), "tt", "tt"),
                                         ((15.0, 14.0, 13.0, 11.5), (-10.0, -9.5, -9.0, -7.5), "ff_cold", "ff_cold")):
        spec_folder = tmp_path / f"spec_{gain_at}"
        _corners(spec_folder, gains, s11s)
        assert record.main(["curves", "make curves", str(spec_folder)]) == 0
        out = capsys.readouterr().out
        assert f"Least gain over 0.4-2.45 GHz: 11.50 dB at {gain_at} (at least 12: NOT MET)." in out
        assert f"Greatest S11 over the band and codes 0, 16, 31: -7.50 dB at {s11_at} (at most -8: NOT MET)." in out


def test_curves_failed_corner_is_named(tmp_path, capsys):
    print("record: curves, a corner without figures is named under the table")
    spec_folder = tmp_path / "spec"
    _corners(spec_folder, (14.7, 14.9, 13.4, 16.0), (-10.2, -10.2, -9.9, -10.4))
    broken = spec_folder / "rf" / "ss_hot"
    (broken / "post.log").write_text("hydrant rf: rf_noise.txt: cannot read\n")
    assert record.main(["curves", "make curves", str(spec_folder)]) == 0
    out = capsys.readouterr().out
    assert "| rf | ss_hot | failed: hydrant rf: rf_noise.txt: cannot read |" in out
    assert "Least gain over 0.4-2.45 GHz: 14.70 dB at tt (at least 12: met); no figure at ss_hot." in out


RC_FIGURES = {"balance_code": 21, "balance_code_exact": 20.8, "balance_margin": 10, "gain_min_db": 14.5,
              "nf_db": 3.6, "nf_0p4_db": 3.7, "s11_max_db": -9.9, "s11_worst_code": 31, "wiring_share": 0.085,
              "wiring_share_0p4": 0.073, "gain_loss_db": 0.2, "nf_wiring_db": 0.27, "power_mw": 15.4}


def _rc_run(folder, figures, last=()):
    folder.mkdir(parents=True)
    lines = ["rfcheck: SIGNOFF_CORNER=" + folder.name, "rfcheck: running rfcheck_codes", *last]
    lines += [f"{name} = {value}" for name, value in figures.items()]
    (folder / "command.log").write_text("\n".join(lines) + "\n")


def _crossings(tmp_path):
    spec_folder = tmp_path / "crossings" / "spec"
    for corner in record.CROSSINGS:
        _run(spec_folder / "s11" / corner, {"s11_max_db": -10.1, "s11_worst_code": 31, "cx_max_ff": 760})
    return spec_folder


def _rc_table(out):
    start = out.index("| Crossing | Run |")
    return [line for line in out[start:].split("\n") if line.startswith("| x_")]


def test_crossings_rc_known_answer(tmp_path, capsys):
    print("record: crossings, the RC check's figures in their columns and the worst against its rows")
    rc_folder = tmp_path / "crossings_rc" / "spec"
    for corner, code, loss in zip(record.CROSSINGS, (27, 14, 23, 17), (0.7, 0.1, 0.2, 0.25)):
        _rc_run(rc_folder / "rfcheck" / corner, RC_FIGURES | {"balance_code": code, "gain_loss_db": loss},
                last=["rfcheck: running rfcheck_ref"])
    assert record.main(["crossings", "make crossings", "--rc", str(rc_folder), str(_crossings(tmp_path))]) == 0
    out = capsys.readouterr().out
    assert "| s11 | x_ss_cold | -10.1 | 760 |" in out
    assert "not the code that the calibration finds" in out
    rows = _rc_table(out)
    assert [row.split(" | ")[0] for row in rows] == [f"| {corner}" for corner in record.CROSSINGS]
    assert rows[1] == "| x_ff_hot_lv | figures | 14 | 14.5 | 3.6 | 3.7 | -9.9 | 0.085 | 0.1 | 0.27 | 15.4 |"
    assert "RC check: 4 runs; with figures: 4." in out
    assert "- wiring_gain_loss (gain_loss_db at most 0.3): worst 0.7 at x_ss_cold, NOT MET." in out
    assert "- balance_margin_rc (balance_margin at least 3): worst 10 at x_ss_cold, met." in out


def test_crossings_rc_failures_are_named(tmp_path, capsys):
    print("record: crossings, a failed, stopped, absent or short RC run is named, never blank")
    rc_folder = tmp_path / "crossings_rc" / "spec"
    _rc_run(rc_folder / "rfcheck" / "x_ss_cold", {}, last=["rfcheck: X6: the extraction holds 93.5 ohm at its gate"])
    _rc_run(rc_folder / "rfcheck" / "x_ff_hot_lv", {}, last=["rfcheck: running rfcheck"])
    short = dict(RC_FIGURES)
    del short["power_mw"]
    _rc_run(rc_folder / "rfcheck" / "x_ff_highrc", short)
    assert record.main(["crossings", "make crossings", "--rc", str(rc_folder), str(_crossings(tmp_path))]) == 0
    out = capsys.readouterr().out
    rows = _rc_table(out)
    assert rows[0].startswith("| x_ss_cold | failed: rfcheck: X6: the extraction holds 93.5 ohm at its gate | failed |")
    assert rows[1].startswith("| x_ff_hot_lv | failed: stopped during rfcheck, with no error printed | failed |")
    assert rows[2].startswith("| x_ss_lowrc | failed: no run folder: the RC simulation did not run | failed |")
    assert rows[3] == "| x_ff_highrc | figures missing: power_mw | 21 | 14.5 | 3.6 | 3.7 | -9.9 | 0.085 | 0.2 | 0.27 | missing |"
    for row in rows:
        assert "|  |" not in row and "| 0 |" not in row
    assert "failed: x_ss_cold, x_ff_hot_lv, x_ss_lowrc." in out
    assert "- nf_rc (nf_db at most 5): worst 3.6 at x_ff_highrc, met; no figure at x_ss_cold, x_ff_hot_lv, x_ss_lowrc." in out


def test_crossings_rc_without_output(tmp_path, capsys):
    print("record: crossings, an RC simulation that left no folder fails at every crossing")
    assert record.main(["crossings", "make crossings", "--rc", str(tmp_path / "absent"), str(_crossings(tmp_path))]) == 0
    out = capsys.readouterr().out
    assert len([row for row in _rc_table(out) if "| failed: no run folder:" in row]) == 4
    assert "- gain_rc (gain_min_db at least 12): no figure at any crossing." in out


def test_rc_belongs_to_crossings(tmp_path):
    print("record: --rc is refused outside the crossings record")
    with pytest.raises(SystemExit):
        record.main(["phases", "make phases", "--rc", str(tmp_path), str(tmp_path)])
