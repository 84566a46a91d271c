"""Port resistance of an RC-extracted cell."""

import subprocess
import sys
from pathlib import Path

SCRIPT = Path(__file__).resolve().parent.parent / "layout" / "port_resistance.py"

# A balanced bridge behind 0.5 ohm: the 7 ohm rung carries no current, so a sees 0.5 + 2 || 2 = 1.5 ohm
NETLIST = """* bridge
.subckt cell a g b
R1 a a__n0 0.5
R2 a__n0 a__n1 1
R3 a__n0 a__n2 1
R4 a__n1 a__n2 7
R5 a__n1 a__t1 1
R6 a__n2 a__t2 1
X1 b g a__t1 b sky130_fd_pr__nfet_01v8 w=2 l=0.15
X2 b g a__t2 b sky130_fd_pr__nfet_01v8 w=2 l=0.15
.ends
"""


def _run(tmp_path, text):
    path = tmp_path / "cell.spice"
    path.write_text(text)
    return subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True)


def test_bridge_gives_its_known_resistance(tmp_path):
    print("port_resistance: a balanced bridge behind 0.5 ohm is 1.5 ohm")
    run = _run(tmp_path, NETLIST)
    assert run.returncode == 0, run.stderr
    line = next(line for line in run.stdout.splitlines() if "g=g" in line)
    assert "a->ends 1.500" in line
    assert "g->gates 0.000" in line
    assert "n=   2" in line


def test_garbled_resistor_fails(tmp_path):
    print("port_resistance: a resistor without a number fails")
    run = _run(tmp_path, NETLIST.replace("R4 a__n1 a__n2 7", "R4 a__n1 a__n2 seven"))
    assert run.returncode != 0
    assert "not a number" in run.stderr
