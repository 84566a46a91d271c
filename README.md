# hydrant-lna

hydrant-lna is an inductorless, wideband noise-cancelling low-noise amplifier on SKY130
(sky130_fd_pr, 1.8 V devices) for the receiver of a body-worn medical radio, 402 MHz to
2.45 GHz. A cascoded common-gate (CG) stage matches the 50-ohm antenna port and gives the
in-phase output `outp`. A cascoded common-source (CS) stage on the same input node gives
the inverted output `outn`. With equal path gains the CG device's noise and distortion
cancel at the differential output, so the amplifier trims that balance itself at start-up.
When you raise `en`, a SAR controller (SystemVerilog, run in ngspice through d_cosim and
Verilator) first zeroes the offset of a pair of source-follower peak detectors and their
StrongARM comparator with a 5-bit trim, then searches a 5-bit current DAC on the CS bias
until the two output amplitudes at a 400 MHz test tone are equal, and powers the detectors
down. Calibration takes 47 clock cycles (2.35 us at 20 MHz).

```
 rfin ─┬─ Cin ─ X ─────────── lna_core: CG ─ cascode ─ R_CG ─────────── outp ──┬─ 200 fF
       │ 50Ω    │ R_X                                                          ├─ pkdet (os trim) ─ holdp ─┐
       │        └─ Cc ─ gcs ── lna_core: CS ─ cascode ─ R_CS ── C_eq ── outn ──┼─ pkdet ─ holdn ───────────┤
       │           R_B (lna_input)                                             └─ 200 fF                   │
 iref ── bias_mirror ── trim_dac (5 bit, CS reference) ◄── code[4:0]                         strongarm ◄───┘
 en, clk ── kit buffers ── cal_ctrl (d_cosim) ── det_en, det_clamp, det_rst, cmp_clk, os[4:0], done
```

| Cell | What it is | Source |
|---|---|---|
| `lna_core` | CG (48 units W=2 L=0.15) with a 48-unit lvt cascode and R_CG (2 load units); CS (160 units) with a 240-unit lvt cascode and R_CS (7 load units); C_eq. Drawn | `xschem/lna_core.sch`, `layout/lna_core.tcl` |
| `lna_input` | Cin 21.8 pF (stacked MIM), R_X, Cc, R_B, bottom-plate and route estimates (`cw_*`) | `xschem/lna_input.sch` |
| `bias_mirror` | every bias from iref: CG gate (8-unit replica of CG and R_X), cascode gates, cascoded 6-unit CS replica | `xschem/bias_mirror.sch` |
| `trim_dac` | binary-weighted 5-bit PMOS current DAC into the CS reference, 0.66 to 1.32 of nominal | `xschem/trim_dac.sch` |
| `pkdet` | source-follower peak detector with gate clamp, hold reset and the 5-bit offset trim in its gate bias (two instances; the outn one is held at mid code) | `xschem/pkdet.sch` |
| `strongarm` | StrongARM comparator with SR latch | `xschem/strongarm.sch` |
| `lna_analog` | all analog cells, control pins exposed | `spice/lna_analog.spice` |
| `hydrant_lna` | lna_analog, sky130_fd_sc_hd buffers, `cal_ctrl` in d_cosim | `spice/hydrant_lna.spice` |
| `cal_ctrl` | SAR calibration controller | `rtl/cal_ctrl.sv` |

## Commands

    make sim     # the calibration bench (whole circuit) at typical; prints its figures
    make test    # Python packages, build from source, pytest, signoff run, pending list

`make test` is what CI runs (`.ci/run`, which also installs what it uses). `make sim`
installs the measurement package first, then runs the whole circuit for about 12 minutes.
`make layout` draws the core into `build/layout/` and writes its merged extraction.

Longer runs are make targets outside CI. Each writes its figures, failed runs included,
into `doc/runs/`:

| Target | What it runs |
|---|---|
| `make phases` | the cal bench at tt with the test tone at eight phases against the clock, 0 to 315 degrees |
| `make mismatch` | the cal bench over 24 fixed-seed mismatch samples at tt and 8 at ss_cold |
| `make reenable` | the cal bench at tt with en low for 100 ns in the middle of the trim search |
| `make crossings` | the s11 and cal benches at the crossings of the ranges (slow and cold; fast and hot at 1.62 V; slow with low R and C, fast with high) |

You need these tools: xschem, ngspice 45 (with XSPICE, d_cosim and `vlnggen`), Verilator,
Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts (`$FLOW_HOME`), Magic and
netgen, the SKY130 kit under `$PDK_ROOT`, python3 with numpy, scipy and scikit-rf, and the
sign-off command `signoff`, which judges every row of the specification from the project's
benches. Its last line is the verdict, and only **SIGNOFF PASS** is signed off. SIGNOFF
OPEN means that everything that failed is on the pending list, `signoff/pending`, which CI
prints.

## Results

@RESULTS@

## Drawn core

![lna_core layout](doc/lna_core_layout.png)

The core is drawn by `layout/lna_core.tcl` (about 71 x 68 um) with Magic's device
generators. The script reads the device counts and sizes from `xschem/lna_core.sch`, so
the layout follows the schematic. `signoff/lna_core.toml` judges the core alone, with the
rest of the amplifier on its schematics.

The CG and CS devices are placed in 13 rows of 16 fingers, 3 CG and 10 CS in the
common-centroid order bbbabbabbabbb (a = CG, b = CS, from the bottom), between a dummy row
at each end and two dummy fingers at each side. Each row carries its own cascode to the
right of the dcg and dcs trunks: 16 fingers in a CG row, 24 in a CS row, and a 6-finger
dummy fills the rest of a CG row. The load units are placed in the order bbabbbabb
(a = R_CG, b = R_CS) with a dummy unit at each end.

`make layout` also writes `build/layout/lna_core_merged.spice`, the netlist that both
configurations simulate (`extracted`). Magic extracts a flattened copy of the core
(capacitance only), and `layout/merge_devices.py` merges the fingers of each transistor
into one device with the schematic's name, width, finger count and orientation, sums the
drawn junction areas and perimeters, and drops the shorted dummies. The whole-circuit
transients then run as fast as on the schematic (a 400 ns slice of the cal deck: 0.9 times
the schematic's time), where a device for each row ran 1.7 to 2.9 times slower. LVS
matches this netlist against the schematic, and its capacitance equals Magic's own.

## Layout of the repository

- `xschem/`: leaf cells (schematic and symbol), netlisted by the Makefile into `build/netlist/`
- `spice/`: the hand-written levels above them
- `layout/`: the drawn core (`lna_core.tcl`, Magic's device generators) and its merged
  extraction (`lna_core_extract.tcl`, `merge_devices.py`)
- `rtl/`: the controller and its d_cosim wrapper; `benches/ctrl/`: its self-checking bench
  and reset test; `flow/`: the controller through the kit's stock OpenROAD flow
- `benches/`: ngspice decks `cal`, `s11`, `rf`, `core`; `benches/blocks/`: block benches;
  `benches/long/`: the long runs' configuration and recorder
- `hydrant/`: the measurement package (tone phasors, S11, gain, noise figure, noise budget)
- `signoff/`: the sign-off configurations, the locked limits and the pending list
- `tests/`: pytest tests, test inputs (`tests/cases/`), planted faults (`tests/faults/`)
- `doc/`: `design_review.rst` (every review finding, its fix and the run that covers it),
  `failures.md` (design failures met, cause and fix), `runs/` (the long runs' records),
  `datasheet.md` with its curves, and the layout picture
