#!/usr/bin/env python3
# twotone bench: IIP3 of lna_analog from a two-tone transient

import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

# Put the project's own package ahead of any installed copy, which may be another checkout's.
ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from hydrant import model, tone, twotone, wave  # noqa: E402

CAL_TONE = 400e6
CODES = range(32)
TONES = (2.40e9, 2.41e9)
LEVELS_DBM = (-35.0, -30.0, -25.0)
SOURCE_OHMS = 50.0
MIN_FLOOR_MARGIN_DB = 20.0

# transient settings
# Hold the step at STEP_MAX (20.7 points a period at 2.42 GHz) and keep reltol at 1e-4, so
# that the truncation error never shortens a step: a step that varies with the signal makes
# products of its own. At tt, -30 dBm, reltol 1e-5 with a 20 ps limit did so and moved IIP3
# by 1.7 dB; reltol 1e-5 with a 10 ps limit gave IIP3 within 0.01 dB of these settings. On
# resistors (the floor deck) these settings leave the products near -150 dBc; reltol 1e-7
# raised them to -77 dBc.
WINDOW = 100e-9
STEP_MAX = 20e-12
OPTIONS = "reltol=1e-4 klu"
# Settle 125 ns from the operating point before the window, because the bias moves for a while
# after the tones start. At tt, with 100 ns the products were 1.3% (-30 dBm) and 1.1% (-25 dBm)
# below those of a window that starts after 200 ns; from 125 ns on they stay within 0.2%.
SETTLE = 125e-9

SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nset norefvalue\n"
FAULTS = re.compile(r"^\s*(error|fatal)\b|error:|aborted|timestep too small|singular matrix|no such vector|"
                    r"undefined parameter|unable to open|^warning from checkvalid|^warning: (upper|lower) limit|"
                    r"transient op finished", re.I)


class Failed(Exception):
    """A simulation or a measurement that failed."""


def environment():
    """Run folder, header and netlist of this corner from signoff."""
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise Failed(f"{', '.join(missing)} not set: run through signoff")
    return Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]


def includes(header, netlist):
    return "\n".join([f".include {header}", f".include {netlist}", f".include {ROOT}/spice/lna_analog.spice"])


def amplifier(code_pins):
    """lna_analog as in the s11 bench: en high, detectors off, os at mid code, 200 fF loads."""
    code_lines = "\n".join(f"Vc{bit} c{bit} 0 {level}" for bit, level in code_pins)
    return f"""Vdd vdd 0 {{vdd}}
Iref vdd iref 10u
Ven en 0 {{vdd}}
{code_lines}
Vos3 os3 0 {{vdd}}
Vos2 os2 0 0
Vos1 os1 0 0
Vos0 os0 0 0
Vden den 0 0
Vclmp clmp 0 0
Vrst rst 0 0
Vcclk cclk 0 0
Xdut vdd 0 rfin outp outn iref en c4 c3 c2 c1 c0 os3 os2 os2 os2 os1 os0 den clmp rst cclk cmpo lna_analog
Cloadp outp 0 200f
Cloadn outn 0 200f
Ccmpo cmpo 0 3f"""


def bits(code):
    return [(bit, "{vdd}" if code >> bit & 1 else "0") for bit in range(4, -1, -1)]


def code_deck(header, netlist):
    """One .ac deck over every code, the code sources altered before each operating point."""
    steps = []
    for code in CODES:
        steps.append("setplot op1")
        steps += [f"alter vc{bit} dc = {'hi' if code >> bit & 1 else 'lo'}" for bit in range(4, -1, -1)]
        steps += ["op", f"ac lin 1 {CAL_TONE:g} {CAL_TONE:g}", f"wrdata code_{code:02d}.txt v(outp) v(outn)"]
    body = "\n".join(steps)
    return f"""* twotone: path amplitudes at 400 MHz over the trim codes
{includes(header, netlist)}

{amplifier(bits(16))}
Vs src 0 dc 0 ac 1
Rs src rfin {SOURCE_OHMS:g}

.control
set wr_singlescale
set wr_vecnames
op
let hi = v(vdd)
let lo = 0*v(vdd)
{body}
.endc
.end
"""


def tone_deck(header, netlist, code, level_dbm, name, linear=False):
    """Two tones at level_dbm each through 50 ohm into lna_analog at `code` (or, linear,
    into resistors), from the operating point, saving the window and a little before it."""
    amplitude = model.emf_amplitude(level_dbm, SOURCE_OHMS)
    if linear:
        circuit = f"""{includes(header, netlist)}
Vdd vdd 0 {{vdd}}
Rin rfin 0 {SOURCE_OHMS:g}
Rp1 rfin outp 100
Rp2 outp vdd 100
Rn1 outn vdd 100
Rn2 outn 0 100
Cloadp outp 0 200f
Cloadn outn 0 200f"""
    else:
        circuit = f"{includes(header, netlist)}\n\n{amplifier(bits(code))}"
    stop = SETTLE + WINDOW
    return f"""* twotone: {level_dbm:g} dBm a tone{' into resistors' if linear else ''}
{circuit}
Vt1 src mid 0 SIN(0 {amplitude:.9g} {TONES[0]:g})
Vt2 mid 0 0 SIN(0 {amplitude:.9g} {TONES[1]:g})
Rs src rfin {SOURCE_OHMS:g}

.options {OPTIONS}
.save v(rfin) v(outp) v(outn)
.control
set wr_singlescale
set wr_vecnames
set numdgt=15
tran {STEP_MAX:g} {stop:g} {SETTLE - 1e-9:g} {STEP_MAX:g}
wrdata {name}.txt v(rfin) v(outp) v(outn)
.endc
.end
"""


def simulate(folder, name, deck, outputs):
    """Run `deck` in ngspice in `folder`; any error, or a missing output, fails."""
    (folder / f"{name}.sp").write_text(deck)
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    with open(folder / f"{name}.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / f"{name}.log").read_text(errors="replace")
    errors = [line.strip() for line in text.splitlines() if FAULTS.search(line)]
    if done.returncode != 0 or errors:
        raise Failed(f"ngspice failed on {name}.sp (exit {done.returncode}): {'; '.join(errors[:2])}; see {folder / name}.log")
    missing = [output for output in outputs if not (folder / output).is_file()]
    if missing:
        raise Failed(f"{name}.sp wrote no {', '.join(missing)}; see {folder / name}.log")


def find_code(folder, header, netlist):
    """The code whose path amplitudes at 400 MHz are closest to equal, and that imbalance."""
    simulate(folder, "codes", code_deck(header, netlist), [f"code_{code:02d}.txt" for code in CODES])
    imbalance = {}
    for code in CODES:
        w = wave.read(folder / f"code_{code:02d}.txt", names=["frequency", "v(outp)", "v(outn)"], complex=True)
        if w["frequency"].size != 1 or round(float(w["frequency"][0].real)) != CAL_TONE:
            raise Failed(f"code_{code:02d}.txt is not one point at 400 MHz")
        imbalance[code] = tone.imbalance_db(abs(w["v(outp)"][0]), abs(w["v(outn)"][0]))
    code = min(CODES, key=lambda k: (imbalance[k], k))
    return code, imbalance[code]


def measure(folder, name):
    """Fundamentals and third-order products of v(outp) - v(outn), and the input tones."""
    w = wave.read(folder / f"{name}.txt", names=["time", "v(rfin)", "v(outp)", "v(outn)"], complex=False)
    t = w["time"]
    start = SETTLE
    out = twotone.im3(t, w["v(outp)"] - w["v(outn)"], *TONES, start, start + WINDOW)
    pin = twotone.im3(t, w["v(rfin)"], *TONES, start, start + WINDOW)
    return out, pin


def run():
    folder, header, netlist = environment()
    (folder / ".spiceinit").write_text(SPICEINIT)

    # find the calibrated code
    began = time.monotonic()
    code, imbalance = find_code(folder, header, netlist)
    print(f"twotone: code {code}, imbalance {imbalance:.4f} dB at 400 MHz ({time.monotonic() - began:.0f} s)",
          file=sys.stderr)

    # run two tones at each level
    levels, funds, products = {}, [], []
    for index, level in enumerate(LEVELS_DBM, start=1):
        began = time.monotonic()
        name = f"tones_{index}"
        simulate(folder, name, tone_deck(header, netlist, code, level, name), [f"{name}.txt"])
        out, source = measure(folder, name)
        funds.append(out["fund"])
        products.append(out["im3"])
        levels |= {f"level{index}_dbm": level, f"level{index}_fund_mv": out["fund"] * 1e3,
                   f"level{index}_im3_uv": out["im3"] * 1e6,
                   f"level{index}_im3_dbc": 20 * math.log10(out["im3"] / out["fund"]),
                   f"level{index}_gain_db": 20 * math.log10(out["fund"] / source["fund"])}
        print(f"twotone: {level:g} dBm a tone, fundamental {out['fund'] * 1e3:.3f} mV, third-order "
              f"{out['im3'] * 1e6:.3f} uV ({time.monotonic() - began:.0f} s)", file=sys.stderr)
    fit = twotone.iip3_dbm(LEVELS_DBM, funds, products)

    # check the numerical floor on resistors at the lowest level
    name = "floor"
    simulate(folder, name, tone_deck(header, netlist, code, LEVELS_DBM[0], name, linear=True), [f"{name}.txt"])
    out, _ = measure(folder, name)
    floor_dbc = 20 * math.log10(out["im3"] / out["fund"])
    least_dbc = min(levels[f"level{index}_im3_dbc"] for index in range(1, len(LEVELS_DBM) + 1))
    if least_dbc - floor_dbc < MIN_FLOOR_MARGIN_DB:
        raise Failed(f"the numerical floor ({floor_dbc:.1f} dBc on resistors) is less than "
                     f"{MIN_FLOOR_MARGIN_DB:g} dB below the smallest product ({least_dbc:.1f} dBc)")

    # characterise the model here and run it at the same code
    began = time.monotonic()
    env = {"header": header, "netlist": netlist, "root": str(ROOT), "vdd": float(os.environ["SIGNOFF_VDD"]),
           "osdi": str(ROOT / "build" / "model" / "hydrant_lna.osdi")}
    try:
        params, _ = model.characterise(str(folder), env)
        modelled = model.run_model(str(folder), env, params, code)
    except model.Failed as err:
        raise Failed(f"model: {err}") from err
    print(f"twotone: model IIP3 {modelled['iip3_1_dbm']:.2f} dBm at code {code} "
          f"({time.monotonic() - began:.0f} s)", file=sys.stderr)

    return {"code": code, "imbalance_400m_db": imbalance, "iip3_dbm": fit.iip3_dbm,
            "model_iip3_dbm": modelled["iip3_1_dbm"], "iip3_error_db": abs(fit.iip3_dbm - modelled["iip3_1_dbm"]),
            "slope_fund": fit.slope_fund, "slope_im3": fit.slope_im3} | levels | {
            "floor_dbc": floor_dbc, "floor_margin_db": least_dbc - floor_dbc}


def report(figures):
    """Print the figures of the transistor run as `name = number` lines."""
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main():
    try:
        figures = run()
    except (Failed, ValueError) as err:
        print(f"twotone: {err}", file=sys.stderr)
        return 1
    report(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
