"""Merged netlist of the extracted core."""

import subprocess
import sys
from pathlib import Path

SCRIPT = Path(__file__).resolve().parent.parent / "layout" / "merge_devices.py"

SCHEMATIC = """.subckt lna_core vdd vss x gcs vbcg vcascg vcascs outp outn
XMCG dcg vbcg x vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=2
.ends
"""

# Two CG fingers, the second drawn the other way round, a shorted dummy, a wire capacitor
FLAT = """* flat extraction
X0 a_10_20# vbcg x vss sky130_fd_pr__nfet_01v8 ad=0.33 pd=2.33 as=0.62 ps=4.62 w=2 l=0.15
X1 x vbcg a_10_20# vss sky130_fd_pr__nfet_01v8 ad=0.33 pd=2.33 as=0.33 ps=2.33 w=2 l=0.15
X2 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=0.33 pd=2.33 as=9 ps=9 w=2 l=0.15
C0 x a_10_20# 1.5f
"""


def _merge(tmp_path, flat=FLAT):
    (tmp_path / "flat.spice").write_text(flat)
    (tmp_path / "sch.spice").write_text(SCHEMATIC)
    out = tmp_path / "merged.spice"
    run = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "flat.spice"), str(tmp_path / "sch.spice"),
                          str(out)], capture_output=True, text=True)
    return run, out


def test_fingers_merge_into_the_schematic_device(tmp_path):
    print("merge_devices: two fingers, one reversed, become XMCG with summed sizes")
    run, out = _merge(tmp_path)
    assert run.returncode == 0, run.stderr
    lines = [line for line in out.read_text().splitlines() if not line.startswith("*")]
    assert lines[0] == ".subckt lna_core vdd vss x gcs vbcg vcascg vcascs outp outn"
    # the reversed finger's drain areas count on the drain side: ad 0.33 + 0.33, as 0.62 + 0.33
    assert lines[1] == ("XMCG dcg vbcg x vss sky130_fd_pr__nfet_01v8 l=0.15 nf=2 "
                        "w=4 ad=0.66 as=0.95 pd=4.66 ps=6.95")
    assert lines[2] == "C0 x dcg 1.5f"
    assert lines[3] == ".ends"
    assert "1 shorted dummies dropped" in run.stdout


def test_garbled_flat_netlist_fails(tmp_path):
    print("merge_devices: a finger without its sizes fails")
    run, _ = _merge(tmp_path, FLAT.replace(" w=2 l=0.15\nX1", " l=0.15\nX1"))
    assert run.returncode != 0


DECAP_SCHEMATIC = SCHEMATIC.replace(".ends", "XMDBCG vss vbcg vss vss sky130_fd_pr__nfet_01v8 L=1 W=8 nf=2\n.ends")

# The CG fingers and two decap fingers on the same gate, channel ends on vss
DECAP_FLAT = FLAT + """X3 vss vbcg vss vss sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=0.6 ps=4.3 w=4 l=1
X4 vss vbcg vss vss sky130_fd_pr__nfet_01v8 ad=0.6 pd=4.3 as=1.16 ps=8.58 w=4 l=1
"""


def test_decap_fingers_merge_apart_from_the_transistor(tmp_path):
    print("merge_devices: decap fingers on the CG gate become XMDBCG, apart from XMCG")
    (tmp_path / "flat.spice").write_text(DECAP_FLAT)
    (tmp_path / "sch.spice").write_text(DECAP_SCHEMATIC)
    out = tmp_path / "merged.spice"
    run = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "flat.spice"), str(tmp_path / "sch.spice"),
                          str(out)], capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    lines = out.read_text().splitlines()
    assert any(line.startswith("XMCG dcg vbcg x vss ") and "nf=2 w=4 " in line for line in lines)
    assert ("XMDBCG vss vbcg vss vss sky130_fd_pr__nfet_01v8 l=1 nf=2 "
            "w=8 ad=1.76 as=1.76 pd=12.88 ps=12.88") in lines
