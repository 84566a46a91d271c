"""RC check of the RF path: gate resistance, balance code, noise shares"""

import math
import os

import numpy as np
import pytest

from hydrant import rfcheck
from hydrant.model import Failed

CASES = os.path.join(os.path.dirname(__file__), "cases")


# Gate resistance of one device
def test_gate_resistance_one_end():
    # 160 fingers of 2 um x 0.15 um at 48.2 ohm/sq fed from one end, one 152 ohm contact each:
    # (48.2 * 13.33 / 3 + 152) / 160
    assert rfcheck.finger_gate_resistance(320, 0.15, 160, 1, 48.2, 152) == pytest.approx(2.2889, rel=1e-4)


def test_gate_resistance_both_ends():
    # the poly a quarter, the contacts a half
    both = rfcheck.finger_gate_resistance(96, 0.15, 48, 2, 48.2, 152)
    assert both == pytest.approx((48.2 * 2 / 0.15 / 12 + 76) / 48, rel=1e-6)
    assert rfcheck.finger_gate_resistance(96, 0.15, 48, 2, 48.2, 0) == pytest.approx(
        rfcheck.finger_gate_resistance(96, 0.15, 48, 1, 48.2, 0) / 4)


def test_head_contacts():
    assert rfcheck.head_contacts(0.15) == 1
    assert rfcheck.head_contacts(0.5) == 1
    assert rfcheck.head_contacts(1.0) == 3


def test_gate_resistance_long_gate_has_three_contacts_a_head():
    assert rfcheck.finger_gate_resistance(4, 1.0, 1, 2, 48.2, 152) == pytest.approx(48.2 * 4 / 12 + 152 / 6)


def test_extracted_gates_checked_at_typical_values():
    # at the high corner the estimate would exceed what the extraction (typical) holds
    text, figures = rfcheck.gate_resistance(_core(), {"gcs": 2, "vbcg": 1}, "high")
    assert figures["gate_added"] == 0
    assert figures["gate_est_ohm_vbcg"] == pytest.approx(55.8 * 2 / 0.15 / 3 + 252, rel=1e-5)


def test_gate_resistance_bad_input():
    with pytest.raises(Failed):
        rfcheck.finger_gate_resistance(2, 0.15, 1, 3, 48.2, 152)
    with pytest.raises(Failed):
        rfcheck.finger_gate_resistance(0, 0.15, 1, 1, 48.2, 152)


# Gate resistance in the netlist
def _core(name="rfcheck_core.spice"):
    return open(os.path.join(CASES, name)).read()


FINGER_BOTH = 48.2 * 2 / 0.15 / 12 + 76
FINGER_ONE = 48.2 * 2 / 0.15 / 3 + 152


def test_gate_resistors_added_where_the_netlist_has_none():
    text, figures = rfcheck.gate_resistance(_core("rfcheck_core_conly.spice"), {"gcs": 2, "vbcg": 1}, "typ")
    lines = text.split("\n")
    assert "X0 dcs X0_g vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15" in text
    assert any(line.startswith("Rgate_X0 gcs X0_g ") for line in lines)
    assert float(next(l for l in lines if l.startswith("Rgate_X2 ")).split()[3]) == pytest.approx(FINGER_ONE, rel=1e-5)
    assert figures["gate_ohm_gcs"] == pytest.approx(FINGER_BOTH / 2, rel=1e-5)
    assert figures["gate_est_ohm_vbcg"] == pytest.approx(FINGER_ONE, rel=1e-5)
    assert figures["gate_added"] == 1
    # the dummy and the load are left alone, and the resistors stay inside the subcircuit
    assert "Rgate_X3" not in text and "Rgate_X4" not in text
    assert sum(line.startswith("Rgate_") for line in lines) == 3
    assert lines.index(next(l for l in lines if l.startswith("Rgate_"))) < lines.index(".ends lna_core")


def test_extracted_gate_resistance_is_kept_and_checked():
    text, figures = rfcheck.gate_resistance(_core(), {"gcs": 2, "vbcg": 1}, "typ")
    assert text == _core() and figures["gate_added"] == 0
    # each CS finger holds 300 ohm at its gate node, the CG finger 600 ohm
    assert figures["gate_ohm_gcs"] == pytest.approx(150.0)
    assert figures["gate_ohm_vbcg"] == pytest.approx(600.0)
    assert figures["gate_est_ohm_gcs"] == pytest.approx(FINGER_BOTH / 2, rel=1e-5)


def test_extraction_without_the_gate_poly_fails():
    # one end: the estimate (366 ohm) is more than a bare contact and head (227 ohm)
    text = _core().replace("Rw2 vbcg vbcg__label2xt1 600", "Rw2 vbcg vbcg__label2xt1 227")
    with pytest.raises(Failed, match="less than the estimate"):
        rfcheck.gate_resistance(text, {"gcs": 2, "vbcg": 1}, "typ")


def test_partly_extracted_netlist_fails():
    text = _core().replace("Rw2 vbcg vbcg__label2xt1 600\n", "")
    with pytest.raises(Failed, match="partly extracted"):
        rfcheck.gate_resistance(text, {"gcs": 2, "vbcg": 1}, "typ")


def test_gate_net_without_an_entry_fails():
    with pytest.raises(Failed, match="vbcg"):
        rfcheck.gate_resistance(_core(), {"gcs": 2}, "typ")


def test_netlist_without_the_core_fails():
    with pytest.raises(Failed, match="no subcircuit"):
        rfcheck.gate_resistance(_core().replace("lna_core", "other"), {"gcs": 2, "vbcg": 1}, "typ")


# The layout's gate file
def test_gate_ends_file(tmp_path):
    path = tmp_path / "gates.txt"
    path.write_text("gcs 2\nvbcg 1\n")
    assert rfcheck.read_gate_ends(str(path)) == {"gcs": 2, "vbcg": 1}
    path.write_text("gcs two\n")
    with pytest.raises(Failed, match="garbled"):
        rfcheck.read_gate_ends(str(path))
    with pytest.raises(Failed, match="cannot read"):
        rfcheck.read_gate_ends(str(tmp_path / "missing.txt"))


# Balance code
def test_balance_between_codes():
    ratios = {c: 2.0 - 0.2 * c for c in range(32)}    # 0 dB at code 10
    assert rfcheck.balance(ratios) == (10, pytest.approx(10.0))
    ratios = {c: 2.1 - 0.2 * c for c in range(32)}    # 0 dB at 10.5, nearer code 11 by a hair
    ratios[11] = -0.09
    code, frac = rfcheck.balance(ratios)
    assert code == 11 and 10 < frac < 11


def test_balance_either_sign_order():
    rising = {c: -3.0 + 0.25 * c for c in range(32)}   # 0 dB at code 12
    assert rfcheck.balance(rising)[0] == 12


def test_no_balance_gives_the_nearer_end():
    ratios = {c: 3.27 - 0.07 * c for c in range(32)}   # still +1.1 dB at code 31
    code, frac = rfcheck.balance(ratios)
    assert code == 31 and frac > 31
    ratios = {c: -0.5 - 0.1 * c for c in range(32)}
    code, frac = rfcheck.balance(ratios)
    assert code == 0 and frac < 0


def test_balance_bad_input():
    with pytest.raises(Failed):
        rfcheck.balance({0: 1.0, 1: math.nan})
    with pytest.raises(Failed):
        rfcheck.balance({0: 1.0})


# Noise shares
def test_split_figures_rc():
    shares = {"excess": 2.0, "thermal": {"cs": 0.8, "wiring": 0.3}, "flicker": {"cs": 0.2, "wiring": 0.0},
              "wiring": {"vss": 0.2, "gcs": 0.06, "vbcg": 0.04}}
    figures = rfcheck.split(shares, "_0p4")
    assert figures["noise_0p4_cs"] == pytest.approx(1.0)
    assert figures["wiring_share_0p4"] == pytest.approx(0.15)
    assert figures["wiring_0p4_vss"] == pytest.approx(0.1)
    assert figures["gate_share_0p4"] == pytest.approx(0.05)


def test_split_without_wires_fails():
    shares = {"excess": 2.0, "thermal": {"cs": 0.8, "gate": 0.1}, "flicker": {"cs": 0.2, "gate": 0.0}, "gate": {"cs": 0.1}}
    with pytest.raises(Failed, match="no wire"):
        rfcheck.split(shares, "")


def test_split_of_a_conly_netlist():
    shares = {"excess": 2.0, "thermal": {"cs": 0.8, "gate": 0.1}, "flicker": {"cs": 0.2, "gate": 0.0}, "gate": {"cs": 0.1}}
    figures = rfcheck.split(shares, "", wires=False)
    assert figures["wiring_share"] == 0 and figures["gate_share"] == pytest.approx(0.05)
    with pytest.raises(Failed, match="no gate"):
        rfcheck.split({"excess": 1.0, "thermal": {}, "flicker": {}}, "", wires=False)


# The C-only reference beside the RC netlist
def test_swap_subckt_keeps_the_rest():
    text = "* cells\n.subckt other a b\nR1 a b 1\n.ends\n.subckt lna_core vdd vss\nRw0 vdd vss 2\n.ends lna_core\n.subckt last c\n.ends\n"
    donor = "* merged\n.subckt lna_core vdd vss\nXR0 vdd vss res\n.ends lna_core\n"
    out = rfcheck.swap_subckt(text, donor)
    assert "Rw0" not in out and "XR0 vdd vss res" in out
    assert ".subckt other a b" in out and ".subckt last c" in out
    with pytest.raises(Failed, match="no subcircuit"):
        rfcheck.swap_subckt(text, "* empty\n")
    with pytest.raises(Failed, match="no .ends"):
        rfcheck.swap_subckt(".subckt lna_core a\nR1 a 0 1\n", donor)


# Operating point lines
def test_operating_point(tmp_path):
    path = tmp_path / "op.txt"
    path.write_text("supply_a 0.0096\noutn_v 1.07\noutp_v 1.37\ndcs_v 0.48\n")
    assert rfcheck.operating_point(str(path))["supply_a"] == pytest.approx(0.0096)
    path.write_text("supply_a 0.0096\noutn_v 1.07\noutp_v 1.37\n")
    with pytest.raises(Failed, match="dcs_v"):
        rfcheck.operating_point(str(path))
    path.write_text("supply_a 0.0096\noutn_v\noutp_v 1.37\ndcs_v 0.48\n")
    with pytest.raises(Failed, match="garbled"):
        rfcheck.operating_point(str(path))



# A path ratio that turns back up
def test_rises_counts_each_step_up():
    falling = {c: 1.0 - 0.08 * c for c in range(32)}
    assert rfcheck.rises(falling) == 0
    turning = dict(falling)
    turning[29], turning[30], turning[31] = -1.1, -0.9, -0.6     # up from code 28 (-1.24)
    assert rfcheck.rises(turning) == 3
    flat = {c: -0.5 + (0.001 if c % 2 else 0.0) for c in range(32)}
    assert rfcheck.rises(flat) == 0


def test_rises_far_below_balance_are_not_counted_in_the_window():
    turning = {c: -0.08 * c for c in range(32)}
    turning[29], turning[30], turning[31] = -2.0, -0.9, -0.5     # from -2.24 at 28: two rises end below -0.6
    assert rfcheck.rises(turning) == 3
    assert rfcheck.rises(turning, 0.6) == 1
