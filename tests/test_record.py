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


def _samples(spec_folder, corner, pairs):
    for index, (outp, outn, before, code) in enumerate(pairs, start=1):
        after = abs(20 * math.log10(outp / outn))
        _run(spec_folder / "cal" / f"{corner}_sample_{index}",
             {"amp_outp_mv": outp, "amp_outn_mv": outn, "imbalance_db": after, "imbalance_before_db": before,
              "code": code, "os_code": 16, "code_margin": min(code, 31 - code), "cal_time_us": 2.3255})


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


def test_phases_spread_both_orders(tmp_path, capsys):
    print("record: tone phases, code spread in either order")
    for codes, verdict in (((16, 19), "NOT MET"), ((19, 18), "met")):
        spec_folder = tmp_path / f"spec_{codes[0]}_{codes[1]}"
        for phase, code in zip((0, 45), codes):
            _run(spec_folder / "cal" / f"tt_tone_phase_{phase}.0", {"code": code, "imbalance_db": 0.1})
        assert record.main(["phases", "make phases", str(spec_folder)]) == 0
        out = capsys.readouterr().out
        assert f"spread {abs(codes[0] - codes[1])} (at most 1 step allowed): {verdict}." in out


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
