"""hydrant.wave: ngspice wrdata files, read back against the circuits that wrote them."""

from pathlib import Path

import numpy as np
import pytest

from hydrant import wave

CASES = Path(__file__).parent / "cases"


def test_tran_columns_are_the_named_vectors():
    # rc_tran.cir: v(in) = sin(2 pi 1 MHz t); a swapped column would give v(out) here
    d = wave.read(CASES / "rc_tran.txt", ["v(in)", "v(out)"])
    assert list(d) == ["time", "v(in)", "v(out)"]
    assert all(v.dtype == float for v in d.values())
    t = d["time"]
    assert t[0] == 0.0 and t[-1] == pytest.approx(4e-6)
    assert np.max(np.abs(d["v(in)"] - np.sin(2 * np.pi * 1e6 * t))) < 1e-6


def test_ac_complex_from_header_real_then_imaginary():
    # ports_ac.cir: v(rfin) = Zin/(Zin + 50), Zin = 100 ohm || 1 pF: imaginary part negative
    d = wave.read(CASES / "ports_ac.txt", ["v(rfin)", "v(outp)", "v(outn)"])
    f = d["frequency"]
    assert f.dtype == float and d["v(rfin)"].dtype == complex
    zin = 100 / (1 + 2j * np.pi * f * 100 * 1e-12)
    assert np.max(np.abs(d["v(rfin)"] - zin / (zin + 50))) < 1e-7
    assert np.all(d["v(rfin)"].imag < 0)


def test_mixed_real_and_complex_columns(tmp_path):
    # layout written by ngspice 45 for `wrdata x v(in) mag(v(out)) v(out)` in an .ac plot
    p = tmp_path / "mixed.txt"
    p.write_text(" frequency       v(in)           v(in)           mag(v(out))     v(out)          v(out)\n"
                 " 1.00000000e+05  1.00000000e+00  0.00000000e+00  9.95037187e-01  9.90099003e-01 -9.90099357e-02\n"
                 " 1.00000000e+06  1.00000000e+00  0.00000000e+00  7.07106655e-01  4.99999821e-01 -5.00000000e-01\n")
    d = wave.read(p)
    assert d["mag(v(out))"].dtype == float
    assert d["v(out)"][1] == pytest.approx(0.5 - 0.5j, abs=1e-6)
    assert d["mag(v(out))"] == pytest.approx(np.abs(d["v(out)"]), abs=1e-6)


def test_caller_says_complex():
    with pytest.raises(ValueError, match="complex expected"):
        wave.read(CASES / "rc_tran.txt", complex=True)
    with pytest.raises(ValueError, match="appears twice"):
        wave.read(CASES / "ports_ac.txt", complex=False)
    assert wave.read(CASES / "ports_ac.txt", complex=True)["v(outn)"].dtype == complex


HEADER = " time            v(a)            v(b)\n"
ROW = " 0.00000000e+00  1.00000000e+00  2.00000000e+00\n"


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    (HEADER, "no data rows"),
    (ROW + ROW, "no header"),
    (HEADER + ROW + " 1.0e-9  1.0\n", "2 columns"),
    (HEADER + ROW + " 1.0e-9  1.0  2.0  3.0\n", "4 columns"),
    (HEADER + " 1.0e-9  1.0x  2.0\n", "not numeric"),
    (HEADER + ROW + " 1.0e-9  nan  2.0\n", "NaN"),
    (HEADER + ROW + " 1.0e-9  1.0  -inf\n", "NaN or inf"),
    (" time v(a) time v(b)\n 0 1 0 2\n", "wr_singlescale"),
])
def test_garbled_file_fails_naming_it(tmp_path, text, message):
    p = tmp_path / "bad.txt"
    p.write_text(text)
    with pytest.raises(ValueError, match=message) as err:
        wave.read(p)
    assert str(p) in str(err.value)


def test_missing_file_and_missing_vector_fail(tmp_path):
    with pytest.raises(ValueError, match="absent.txt"):
        wave.read(tmp_path / "absent.txt")
    with pytest.raises(ValueError, match=r"'v\(outq\)' not in file"):
        wave.read(CASES / "ports_ac.txt", ["v(rfin)", "v(outq)"])
