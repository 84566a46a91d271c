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

RESULTS_TABLE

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
- `rtl/`: the controller and its d_cosim wrapper; `benches/ctrl/`: its self-checking bench
  and reset test; `flow/`: the controller through the kit's stock OpenROAD flow
- `benches/`: ngspice decks `cal`, `s11`, `rf`; `benches/blocks/`: block benches used in design
- `hydrant/`: the measurement package (tone phasors, S11, gain, noise figure, noise budget)
- `signoff/`: the sign-off configuration, the locked limits and the pending list
- `tests/`: pytest tests, test inputs (`tests/cases/`), planted faults (`tests/faults/`)
- `docs/`: `review.md` (design-review findings and the runs that show their fixes),
  `failures.md` (design failures met, cause and fix)
