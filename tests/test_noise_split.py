"""hydrant.noise: device groups of the core from the simulated netlist, and the noise split."""

import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest
from scipy.constants import k

from hydrant import noise, wave

CASES = Path(__file__).parent / "cases"
E_SOURCE = 4.0 * k * 290 * 50

# devices outside the core, as the schematics name them: (vector name below the instance, power)
OUTER = (
    ("onoise_r.{}.xin.xrx1.rbody", 1.5),
    ("onoise_r.{}.xin.xrx2.rbody", 1.0),
    ("onoise_r.{}.xin.xrb.rbody", 0.25),
    ("onoise.m.{}.xbias.xmrcs[0].msky130_fd_pr__nfet_01v8", 0.3),
    ("onoise_r.{}.xdac.xr1.rbody", 0.2),
    ("onoise.m.{}.xdetp.xm1.msky130_fd_pr__nfet_01v8", 0.25),
    ("onoise.m.{}.xdetn.xm1.msky130_fd_pr__nfet_01v8", 0.25),
    ("onoise.m.{}.xcmp.xm3.msky130_fd_pr__pfet_01v8", 0.25),
    ("onoise_r.{}.xspare.rbody", 0.5),
)
OUTER_SHARES = {"r_x": 2.5, "r_b": 0.25, "bias": 0.5, "detectors": 0.75, "other": 0.5}

# merged core: power (1e-18 V^2/Hz) and flicker part of each device
MERGED = {"XMCG": (4.0, 1.0), "XMCGC": (1.0, 0.0), "XMCS": (8.0, 2.0), "XMCSC": (0.5, 0.0),
          "XR0": (1.5, 0.0), "XR1": (1.5, 0.0), "XR2": (2.0, 0.0)}
MERGED_GROUPS = {"cg": (4.0, 1.0), "cg_cascode": (1.0, 0.0), "cs": (8.0, 2.0), "cs_cascode": (0.5, 0.0),
                 "r_cg": (2.0, 0.0), "r_cs": (3.0, 0.0), "core_other": (0.0, 0.0)}

# RC core (core_rc.spice)
RC = {"X0": (0.5, 0.0), "X1": (3.0, 1.0), "X2": (5.0, 1.0), "X3": (0.1, 0.0), "X4": (1.0, 0.0),
      "X5": (4.0, 1.0), "X6": (3.0, 0.0), "X7": (0.2, 0.0), "X8": (2.0, 0.0),
      "Rw0": (0.05, 0.0), "Rw1": (0.4, 0.0), "Rw2": (0.2, 0.0), "Rw3": (0.7, 0.0), "Rw4": (0.3, 0.0),
      "Rw5": (0.15, 0.0)}
RC_GROUPS = {"cg": (4.0, 1.0), "cg_cascode": (1.0, 0.0), "cs": (8.0, 2.0), "cs_cascode": (0.5, 0.0),
             "r_cg": (2.0, 0.0), "r_cs": (3.0, 0.0), "core_other": (0.3, 0.0), "wiring": (1.8, 0.0)}
RC_WIRING = {"vss": 0.7, "gcs": 0.6, "vcascg": 0.05, "x": 0.3, "outp": 0.15}

# core_renamed.spice: the devices of core_rc.spice under other names
RENAMED = {"X0": "XQ17", "X1": "XA", "X2": "XMCG", "X3": "X1", "X4": "XR2", "X5": "XM_9", "X6": "X0",
           "X7": "XD4", "X8": "XLOAD", "Rw0": "R7", "Rw1": "Rpar_a", "Rw2": "RW0", "Rw3": "R1",
           "Rw4": "Rx", "Rw5": "R_9"}


def case(name):
    return (CASES / name).read_text()


def core_vectors(text, powers, instance):
    """Vectors of the core's devices as ngspice 45 names them, from their power and flicker
    part (1e-18 V^2/Hz), with components that a split must not count again."""
    models = {d["name"]: d["model"] for d in noise.core_devices(text)}
    vectors = {}
    for name, (power, flicker) in powers.items():
        path = f"{instance}.xcore.{name.lower()}"
        model = models[name]
        if not model:
            base = f"onoise_r.{path}"
            vectors |= {base: power, f"{base}_thermal": power - flicker, f"{base}_1overf": flicker}
        elif "nfet" in model:
            base = f"onoise.m.{path}.m{model}"
            vectors |= {base: power, f"{base}.1overf": flicker, f"{base}.id": power - flicker, f"{base}.rg": 0.0}
        else:
            # a kit resistor: body and heads, each with its own components
            for part, fraction in (("rbody", 0.75), ("rhead", 0.25)):
                base = f"onoise_r.{path}.x0.{part}"
                vectors |= {base: power * fraction, f"{base}_thermal": power * fraction, f"{base}_1overf": 0.0}
    return vectors


def run_vectors(text, powers, instance="xamp", excess=2.0):
    """A one-point noise plot: the core's and the outer devices' vectors, a device of another
    instance, and the spectra, the source noiseless so that F - 1 = excess."""
    vectors = core_vectors(text, powers, instance)
    vectors |= {name.format(instance): power for name, power in OUTER}
    vectors["onoise.m.xother.xcore.xmcs.msky130_fd_pr__nfet_01v8"] = 100.0
    total = sum(power for power, _ in powers.values()) + sum(power for _, power in OUTER)
    plot = {name: np.array([math.sqrt(power * 1e-18)]) for name, power in vectors.items()}
    plot["frequency"] = np.array([2.45e9])
    plot["onoise_spectrum"] = np.array([math.sqrt(total * 1e-18)])
    plot["inoise_spectrum"] = np.array([math.sqrt(excess * E_SOURCE)])
    return plot, total


def expected(groups, total, excess=2.0):
    shares = {group: (power - flicker) / total * excess for group, (power, flicker) in groups.items()}
    shares |= {group: power / total * excess for group, power in OUTER_SHARES.items()}
    return shares


def test_merged_core_groups_by_nets():
    print("merged core: loads renamed XR0.., found on outp and outn")
    devices = {d["name"]: d["group"] for d in noise.core_devices(case("core_merged.spice"))}
    assert devices == {"XMCSC": "cs_cascode", "XMCS": "cs", "XMCGC": "cg_cascode", "XMCG": "cg",
                       "XR0": "r_cs", "XR1": "r_cs", "XR2": "r_cg", "XC3": None}


def test_schematic_core_groups():
    print("schematic core: quoted parameters, continuation lines")
    devices = {d["name"]: d["group"] for d in noise.core_devices(case("core_schematic.spice"))}
    assert devices["XRCG1"] == devices["XRCG2"] == "r_cg"
    assert [devices[f"XRCS{n}"] for n in range(1, 8)] == ["r_cs"] * 7
    assert (devices["XMCG"], devices["XMCGC"], devices["XMCS"], devices["XMCSC"]) == \
        ("cg", "cg_cascode", "cs", "cs_cascode")
    assert devices["XCEQ"] is None


def test_rc_core_groups_and_wiring_nets():
    print("RC core: fingers by gate net, dummies, wire resistors by net")
    devices = {d["name"]: (d["group"], d["net"]) for d in noise.core_devices(case("core_rc.spice"))}
    assert devices["X1"] == devices["X2"] == ("cs", None)
    assert devices["X3"] == devices["X7"] == ("core_other", None)
    assert devices["X8"] == ("r_cg", None) and devices["X6"] == ("r_cs", None)
    assert devices["X9"] == (None, None)
    assert {name: net for name, (group, net) in devices.items() if group == "wiring"} == \
        {"Rw0": "vcascg", "Rw1": "gcs", "Rw2": "gcs", "Rw3": "vss", "Rw4": "x", "Rw5": "outp"}


def test_renamed_core_gives_the_same_groups():
    print("renamed core: same nets, other names, same groups")
    rc = {d["name"]: (d["group"], d["net"]) for d in noise.core_devices(case("core_rc.spice"))}
    renamed = {d["name"]: (d["group"], d["net"]) for d in noise.core_devices(case("core_renamed.spice"))}
    assert {RENAMED.get(name, name): value for name, value in rc.items() if name in RENAMED} == \
        {name: value for name, value in renamed.items() if name in RENAMED.values()}


def test_gate_resistors_form_their_own_group():
    print("gate resistors: Rgate_<device> to <device>_g, device still found by its gate net")
    devices = {d["name"]: (d["group"], d["net"]) for d in noise.core_devices(case("core_rc_gate.spice"))}
    assert devices["Rgate_X1"] == ("gate", "cs") and devices["Rgate_X5"] == ("gate", "cg")
    assert devices["X1"] == ("cs", None) and devices["X5"] == ("cg", None)


@pytest.mark.parametrize("edit, message", [
    (lambda t: t.replace("XR2 vdd outp", "XR2 vdd outx"), "XR2"),
    (lambda t: "\n".join(l for l in t.split("\n") if not l.startswith("XR2")), "no device in r_cg"),
    (lambda t: "\n".join(l for l in t.split("\n") if not l.startswith("XMCGC")), "no device in cg_cascode"),
    (lambda t: t.replace("XMCS dcs gcs", "XMCS dcs gcx"), "belongs to no group"),
    (lambda t: t.replace("XR1 vdd outn vss", "XR1 outp outn vss"), "belongs to no group"),
    (lambda t: t.replace("C2 x vss", "L2 x vss"), "not X, R or C"),
    (lambda t: t.replace("C2 x vss", "C2 x vss\n.param w=1\n"), "not X, R or C"),
    (lambda t: t.replace(".ends", ""), "no .ends"),
    (lambda t: t.replace(".subckt lna_core", ".subckt lna_cor"), "0 times"),
    (lambda t: t + t, "2 times"),
    (lambda t: "", "0 times"),
    (lambda t: t.replace("sky130_fd_pr__nfet_01v8 l=0.15 nf=160", "nch l=0.15 nf=160"), "not a kit device"),
    (lambda t: "+ l=0.15\n" + t, "continuation"),
])
def test_core_devices_refuses_a_garbled_core(edit, message):
    text = edit(case("core_merged.spice"))
    with pytest.raises(ValueError, match=message):
        noise.core_devices(text)


@pytest.mark.parametrize("edit, message", [
    (lambda t: t.replace("Rgate_X5 X5_g", "Rgate_X5 X6_g"), "one node x5_g"),
    (lambda t: t.replace("Rgate_X1 gcs__label1xt6 X1_g", "Rgate_X99 gcs__label1xt6 X99_g"), "serves no device"),
    (lambda t: t.replace("Rw5 outp__label5xt49 outp__label5xt9", "Rw5 outp__label5xt49 outn__label6xt9"),
     "joins two nets"),
    (lambda t: t.replace("Rw0 vcascg__label3xn38 vcascg__label3xt0 4033.48", "Rw0 vcascg__label3xn38"),
     "two nodes"),
])
def test_core_devices_refuses_garbled_resistors(edit, message):
    with pytest.raises(ValueError, match=message):
        noise.core_devices(edit(case("core_rc_gate.spice")))


def test_split_of_the_merged_core_known_numbers():
    print("merged split: loads in r_cg and r_cs, flicker apart, F - 1 = 2")
    text = case("core_merged.spice")
    plot, total = run_vectors(text, MERGED)
    assert total == pytest.approx(23.0)
    split = noise.device_split(plot, "xamp", text)
    want = expected(MERGED_GROUPS, total)
    assert list(split["thermal"]) == ["cg", "cg_cascode", "cs", "cs_cascode", "r_cg", "r_cs", "r_x", "r_b",
                                      "bias", "detectors", "core_other", "other"]
    for group, share in want.items():
        assert split["thermal"][group] == pytest.approx(share, rel=1e-9), group
    assert split["flicker"]["cg"] == pytest.approx(1.0 / 23 * 2, rel=1e-9)
    assert split["flicker"]["cs"] == pytest.approx(2.0 / 23 * 2, rel=1e-9)
    assert split["excess"] == pytest.approx(2.0, rel=1e-12)
    assert sum(split["thermal"].values()) + sum(split["flicker"].values()) == pytest.approx(2.0, rel=1e-9)
    assert split["wiring"] == {} and split["gate"] == {}


def test_split_of_the_rc_core_known_numbers():
    print("RC split: wiring group and its nets")
    text = case("core_rc.spice")
    plot, total = run_vectors(text, RC)
    split = noise.device_split(plot, "xamp", text)
    for group, share in expected(RC_GROUPS, total).items():
        assert split["thermal"][group] == pytest.approx(share, rel=1e-9), group
    assert list(split["wiring"]) == ["vss", "gcs", "vcascg", "x", "outp"]
    for net, power in RC_WIRING.items():
        assert split["wiring"][net] == pytest.approx(power / total * 2, rel=1e-9), net
    assert sum(split["wiring"].values()) == pytest.approx(split["thermal"]["wiring"], rel=1e-12)
    assert "gate" not in split["thermal"]


def test_split_of_the_renamed_core_equals_the_rc_split():
    print("renamed split: equal to the RC split")
    rc_text, renamed_text = case("core_rc.spice"), case("core_renamed.spice")
    rc = noise.device_split(run_vectors(rc_text, RC)[0], "xamp", rc_text)
    renamed_powers = {RENAMED[name]: value for name, value in RC.items()}
    renamed = noise.device_split(run_vectors(renamed_text, renamed_powers)[0], "xamp", renamed_text)
    for part in ("thermal", "flicker", "wiring"):
        assert renamed[part] == pytest.approx(rc[part], rel=1e-12)


def test_split_with_gate_resistors():
    print("gate split: by the device served")
    text = case("core_rc_gate.spice")
    powers = RC | {"Rgate_X1": (0.6, 0.0), "Rgate_X5": (0.2, 0.0)}
    plot, total = run_vectors(text, powers, instance="xdut")
    split = noise.device_split(plot, "xdut", text)
    assert split["thermal"]["gate"] == pytest.approx(0.8 / total * 2, rel=1e-9)
    assert split["gate"] == pytest.approx({"cg": 0.2 / total * 2, "cs": 0.6 / total * 2}, rel=1e-9)
    assert split["thermal"]["cs"] == pytest.approx(6.0 / total * 2, rel=1e-9)


def test_split_refuses_a_netlist_that_was_not_simulated():
    print("split: vectors and netlist must agree")
    merged, rc = case("core_merged.spice"), case("core_rc.spice")
    plot, _ = run_vectors(rc, RC)
    with pytest.raises(ValueError, match="lacks"):
        noise.device_split(plot, "xamp", merged)
    plot, _ = run_vectors(merged, MERGED)
    with pytest.raises(ValueError, match="lacks"):
        noise.device_split(plot, "xamp", case("core_schematic.spice"))
    # a device of the netlist with no vector
    without = {name: value for name, value in plot.items() if ".xr1." not in name}
    without["onoise_spectrum"] = np.array([math.sqrt(21.5e-18)])
    with pytest.raises(ValueError, match="no noise vector for 1 core devices"):
        noise.device_split(without, "xamp", merged)


def test_split_refuses_missing_or_garbled_vectors():
    print("split: missing spectra, outer groups, or a wrong sum")
    text = case("core_merged.spice")
    plot, _ = run_vectors(text, MERGED)
    for name in ("onoise_spectrum", "inoise_spectrum"):
        with pytest.raises(ValueError, match=name):
            noise.device_split({n: v for n, v in plot.items() if n != name}, "xamp", text)
    with pytest.raises(ValueError, match="one point"):
        noise.device_split(plot | {"onoise_spectrum": np.array([1e-9, 1e-9])}, "xamp", text)
    with pytest.raises(ValueError, match="zero"):
        noise.device_split(plot | {"onoise_spectrum": np.array([0.0])}, "xamp", text)
    without_rb = {n: v for n, v in plot.items() if ".xrb." not in n}
    with pytest.raises(ValueError, match="for r_b"):
        noise.device_split(without_rb, "xamp", text)
    doubled = plot | {"onoise_spectrum": plot["onoise_spectrum"] * math.sqrt(2)}
    with pytest.raises(ValueError, match="adds up"):
        noise.device_split(doubled, "xamp", text)
    with pytest.raises(ValueError, match="lacks|adds up|no noise vector"):
        noise.device_split(plot, "xdut", text)


def test_deck_text_follows_the_run_folder_includes(tmp_path):
    print("deck text: relative includes followed, kit files skipped, a missing file fails")
    (tmp_path / "cells.spice").write_text(case("core_merged.spice"))
    (tmp_path / "run.sp").write_text(f"* run\n.include {tmp_path}/kit/sky130A/libs.tech/combined/models_fet.spice\n"
                                     ".include cells.spice\n.end\n")
    text = noise.deck_text(tmp_path / "run.sp")
    assert len(noise.core_devices(text)) == 8
    (tmp_path / "run.sp").write_text("* run\n.include absent.spice\n")
    with pytest.raises(ValueError, match="absent.spice"):
        noise.deck_text(tmp_path / "run.sp")
    with pytest.raises(ValueError, match="cannot read"):
        noise.deck_text(tmp_path / "none.sp")


def test_split_of_ngspice_vectors(tmp_path):
    print("ngspice 45 vectors (split_names.cir, run here): every device found, groups add up")
    shutil.copy(CASES / "split_names.cir", tmp_path)
    result = subprocess.run(["ngspice", "-b", "split_names.cir"], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    plot, vectors = wave.read_raw(tmp_path / "split_names.raw")
    assert plot == "Noise Spectral Density Curves"
    split = noise.device_split(vectors, "xamp", noise.deck_text(CASES / "split_names.cir"))
    assert sum(split["thermal"].values()) + sum(split["flicker"].values()) == pytest.approx(split["excess"], rel=0.01)
    for group in ("cg", "cg_cascode", "cs", "cs_cascode", "r_cg", "r_cs", "r_x", "r_b", "wiring", "gate"):
        assert split["thermal"][group] > 0, group
    assert set(split["wiring"]) == {"vbcg", "dcg", "x", "gcs", "vss", "outp"}
    assert list(split["gate"]) == ["cg"]
    # the loads on outn from their own vectors: body and head of X5 and X6
    load = sum(vectors[f"onoise_r.xamp.xcore.{device}.x0.{part}"][0] ** 2
               for device in ("x5", "x6") for part in ("rbody", "rhead"))
    scale = split["excess"] / vectors["onoise_spectrum"][0] ** 2
    assert split["thermal"]["r_cs"] == pytest.approx(load * scale, rel=1e-9)
    gate = vectors["onoise_r.xamp.xcore.rgate_x0"][0] ** 2
    assert split["gate"]["cg"] == pytest.approx(gate * scale, rel=1e-9)


# Decoupling capacitors on the bias gates
def test_decap_on_a_bias_gate_is_no_transistor_of_the_paths():
    print("decap on vbcg: drain and source on vss")
    text = case("core_merged.spice").replace(
        ".ends", "XMDBCG vss vbcg vss vss sky130_fd_pr__nfet_01v8 l=1 nf=96 w=384\n.ends", 1)
    groups = {d["name"]: d["group"] for d in noise.core_devices(text)}
    assert groups["XMDBCG"] == "core_other"
    assert groups["XMCG"] == "cg"
