# hydrant-lna

An inductorless, wideband noise-cancelling low-noise amplifier on SKY130 (sky130_fd_pr,
1.8 V devices) for the receiver of a body-worn medical radio, 402 MHz to 2.45 GHz, that
trims its own common-gate/common-source balance at start-up. A cascoded common-gate (CG)
stage matches the 50-ohm antenna port and gives the in-phase output `outp`; a cascoded
common-source (CS) stage on the same input node gives the inverted output `outn`. With
equal path gains the CG device's noise and distortion cancel at the differential output.
At enable a SAR controller (SystemVerilog, run in ngspice through d_cosim and Verilator)
first zeroes the offset of a pair of source-follower peak detectors and a StrongARM
comparator, then searches a 5-bit current DAC on the CS bias until the two output
amplitudes at a 400 MHz test tone are equal, and powers the detectors down.

```
 rfin ─┬─ Cin ─ X ─────────── lna_core: CG ─ cascode ─ R_CG ─────────── outp ──┬─ 200 fF
       │ 50Ω    │ R_X                                                          ├─ pkdet ─ holdp ─┐
       │        └─ Cc ─ gcs ── lna_core: CS ─ cascode ─ R_CS ── C_eq ── outn ──┼─ pkdet ─ holdn ─┤
       │           R_B (lna_input)                                             └─ 200 fF         │
 iref ── bias_mirror ── trim_dac (5 bit, CS reference) ◄── code[4:0]     strongarm (os[3:0]) ◄──┘
 en, clk ── kit buffers ── cal_ctrl (d_cosim) ── det_en, det_clamp, det_rst, cmp_clk, os, done
```

| Cell | What it is | Source |
|---|---|---|
| `lna_core` | CG (48 units W=2 L=0.15) + lvt cascode + R_CG; CS (160 units) + lvt cascode + R_CS; C_eq | `xschem/lna_core.sch` |
| `lna_input` | Cin 21.8 pF (stacked MIM), R_X, Cc, R_B, bottom-plate and route estimates (`cw_*`) | `xschem/lna_input.sch` |
| `bias_mirror` | every bias from iref: CG gate replica, cascode gates, cascoded CS replica, detector bias | `xschem/bias_mirror.sch` |
| `trim_dac` | binary-weighted 5-bit PMOS current DAC into the CS reference, (34+code)/50 of nominal | `xschem/trim_dac.sch` |
| `pkdet` | source-follower peak detector with gate clamp and hold reset (two instances) | `xschem/pkdet.sch` |
| `strongarm` | StrongARM comparator with SR latch and 4-bit offset trim | `xschem/strongarm.sch` |
| `lna_analog` | all analog cells, control pins exposed | `spice/lna_analog.spice` |
| `hydrant_lna` | lna_analog, sky130_fd_sc_hd buffers, `cal_ctrl` in d_cosim | `spice/hydrant_lna.spice` |
| `cal_ctrl` | SAR calibration controller | `rtl/cal_ctrl.sv` |

## Results

From the CI run of `.ci/run` on a clean clone of commit d262ee1 (2026-12-21, 1098 s on 8
cores; `signoff run` ended SIGNOFF OPEN: 16 of 18 spec items met, both planted faults
caught). Its figures equal those of run R1 of doc/review.md, at commit 14a5337. All on the
schematic netlists with estimated wire loads: the drawn core, the model and their rows are
not built yet (see `signoff/pending`). Worst is over the corners tt, ss_cold, ss_hot,
ff_cold (and the eight mismatch samples where a row has them).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Voltage gain, differential output over antenna-pin voltage, least over 0.4-2.45 GHz, after calibration (extracted core) | at least 12 | 13.913 | dB | ss_hot | 13.913 | 16.236 | met on the schematic |
| S11, greatest over 0.4-2.45 GHz and over trim codes (extracted core) | at most -8 | -10.574 | dB | ss_hot | -11.178 | -10.574 | met on the schematic |
| Noise figure at 2.45 GHz from .noise, after calibration (extracted core) | at most 5 | 4.9346 | dB | ss_hot | 3.0292 | 4.9346 | met on the schematic |
| Path imbalance \|CG/CS amplitude\| at the 400 MHz tone after calibration (transistors, whole circuit) | at most 1 | 0.33811 | dB | ss_hot | 0.056779 | 0.33811 | met on the schematic |
| Path imbalance after calibration, eight fixed-seed mismatch samples at typical (transistors, whole circuit) | at most 1 | 0.463 | dB | tt sample 7 | 0.046193 | 0.463 | met on the schematic |
| Calibration done, from enable to the done flag (transistors, whole circuit with its controller) | at most 2.5 | 1.9756 | us | ss_cold | 1.9755 | 1.9756 | met on the schematic |
| IIP3, tones at 2.40 and 2.41 GHz, after calibration (model) | at least -10 |  | dBm |  |  |  | not measured |
| Supply power with calibration finished and the detectors powered down (transistors) | at most 20 | 13.155 | mW | tt | 13.155 | 13.155 | met on the schematic |
| Model gain against the extracted transistors at 2.45 GHz, absolute difference (model and extracted core) | at most 0.5 |  | dB |  |  |  | not measured |
| Whole circuit calibrates and amplifies: differential gain at the 400 MHz tone after done (transistors) | at least 12 | 20.007 | dB | tt | 20.007 | 20.007 | met on the schematic |
| Whole circuit calibrates and amplifies at every corner: gain at the 400 MHz tone after done (transistors) | at least 12 | 17.793 | dB | ss_hot | 17.793 | 21.628 | met on the schematic |
| Controller self-checking bench: failed checks | at most 0 | 0 |  | tt | 0 | 0 | met |
| Controller reset test in Icarus: outputs unknown after reset | at most 0 | 0 |  | tt | 0 | 0 | met |
| Controller through the stock OpenROAD flow: routing DRC and antenna violations | at most 0 | 0 |  | tt | 0 | 0 | met |
| Controller setup slack at the slow corner, 5% derate | at least 0 | 4.9787 | ns | tt | 4.9787 | 4.9787 | met |
| Controller hold slack at the slow corner, 5% derate | at least 0 | 0.2129 | ns | tt | 0.2129 | 0.2129 | met |
| Controller setup slack at the fast corner, 5% derate | at least 0 | 4.9716 | ns | tt | 4.9716 | 4.9716 | met |
| Controller hold slack at the fast corner, 5% derate | at least 0 | 0.143 | ns | tt | 0.143 | 0.143 | met |
| Noise figure at 2.45 GHz, stretch (extracted core, typical) | at most 4 | 3.8926 | dB | tt | 3.8926 | 3.8926 | met on the schematic (stretch) |
| IIP3 from a two-tone transistor run at typical against the model, absolute difference | at most 2 |  | dB |  |  |  | not measured (stretch) |
| Path imbalance before calibration, at the mid-scale reset code (printed) | no limit | 0.046628 | dB | tt | 0.046628 | 0.73729 | measured on the schematic (stretch) |
| Noise figure from the noise-factor budget in Python, beside the .noise result (printed) | no limit | 2.4554 | dB | tt | 2.2956 | 2.659 | measured on the schematic (stretch) |

Weak points of this first cut: the noise figure at ss_hot is 4.93 dB against 5.0 dB on the
schematic (the extracted core will add to it); the trim search reaches the top of the DAC
(code 31) at ss_hot and in one mismatch sample; the capacitance at X is ~0.67-0.69 pF
against a 0.65 pF budget. doc/review.md and doc/failures.md give the details.

The datasheet (doc/datasheet.md) has the figures at each corner and the main curves.

### Drawn core

The core is drawn by `layout/lna_core.tcl` (71.0 x 67.6 um, picture in
`doc/lna_core_layout.png`), which reads the device counts and sizes from
`xschem/lna_core.sch`, and is judged alone by `signoff/lna_core.toml`, with the rest of the
amplifier on its schematics.

The CG and CS devices are placed in 13 rows of 16 fingers, 3 CG and 10 CS in the
common-centroid order bbbabbabbabbb (a = CG, b = CS, from the bottom), between a dummy row
at each end and two dummy fingers at each side. Each row carries its own cascode to the
right of the dcg and dcs trunks: 16 fingers in a CG row, 24 in a CS row, and a 6-finger
dummy fills the rest of a CG row. The load units are placed in the order bbabbbabb
(a = R_CG, b = R_CS) with a dummy unit at each end.

`make layout` also writes `build/layout/lna_core_merged.spice`, the netlist that both
configurations simulate (`extracted`). Magic extracts a flattened copy of the core
(capacitance only), and `layout/merge_devices.py` merges the fingers of each transistor into
one device with the schematic's name, width, finger count and orientation, sums the drawn
junction areas and perimeters, and drops the shorted dummies. The whole-circuit
transients then run about as fast as on the schematic.

`signoff run signoff/lna_core.toml` at commit d77e941 ended SIGNOFF PASS: no DRC error in
the KLayout deck or in Magic's full rules, LVS matched the merged netlist (14 devices), and
the planted layout fault was caught by LVS.

| Corner | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| core_gain, extracted core at code 16 (dB, at least 12) | 14.323 | 14.709 | 12.901 | 15.401 |

The rows gain, s11 and nf of `signoff/hydrant_lna.toml` simulate the extracted core. The
merged netlist keeps the device names xmcg, xmcs, xmcgc and xmcsc, so the device paths
that `benches/rf.sp` and `benches/s11.sp` read exist on it too.

## Commands

    make sim     # the calibration bench (whole circuit) at typical; prints its figures
    make test    # Python packages, build from source, pytest, signoff run, pending list

`make test` is what CI runs (`.ci/run`, which also installs what it uses).

Tools the project needs: xschem, ngspice 45 (with XSPICE, d_cosim and `vlnggen`),
Verilator, Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts (`$FLOW_HOME`), the
SKY130 kit under `$PDK_ROOT`, python3 with numpy, scipy and scikit-rf, and the sign-off
command `signoff`, which judges every row of the specification from the project's
benches. Its last line is the verdict, and only **SIGNOFF PASS** is signed off: SIGNOFF
OPEN means that everything that failed is on the pending list, `signoff/pending`, which
CI prints.

## Layout of the repository

- `xschem/`: leaf cells (schematic and symbol), netlisted by the Makefile into `build/netlist/`
- `spice/`: the hand-written levels above them
- `layout/`: the drawn core (`lna_core.tcl`, Magic's device generators), built by `make layout`
  into `build/layout/lna_core.gds`, and its merged extraction (`lna_core_extract.tcl`,
  `merge_devices.py`); `doc/lna_core_layout.png` is its picture (`doc/plot_layout.py`)
- `rtl/`: the controller and its d_cosim wrapper; `benches/ctrl/`: its self-checking bench
  and reset test; `flow/`: the controller through the kit's stock OpenROAD flow
- `benches/`: ngspice decks `cal`, `s11`, `rf`; `benches/blocks/`: block benches used in design
- `hydrant/`: the measurement package (tone phasors, S11, gain, noise figure, noise budget)
- `signoff/`: the sign-off configuration, the locked limits and the pending list
- `tests/`: pytest tests, test inputs (`tests/cases/`), planted faults (`tests/faults/`)
- `doc/`: `datasheet.md` with its curves (`plot_curves.py`, needs matplotlib: `pip install '.[plot]'`), `review.md` (design-review findings and the runs that show their fixes),
  `failures.md` (design failures met, cause and fix)
