# hydrant-lna

hydrant-lna is an inductorless, wideband noise-cancelling low-noise amplifier on SKY130
(sky130_fd_pr, 1.8 V devices) for the receiver of a body-worn medical radio, 402 MHz to
2.45 GHz. A cascoded common-gate (CG) stage matches the 50-ohm antenna port and gives the
in-phase output `outp`. A cascoded common-source (CS) stage on the same input node gives
the inverted output `outn`. With equal path gains the CG device's noise and distortion
cancel at the differential output, so the amplifier trims that balance itself at start-up.
When you raise `en`, a SAR controller (SystemVerilog, run in ngspice through d_cosim and
Verilator) first zeroes the offset of a pair of source-follower peak detectors and their
StrongARM comparator with a 6-bit trim, then searches a 5-bit current DAC on the CS bias
until the two output amplitudes at a 400 MHz test tone are equal, and powers the detectors
down. Calibration takes 49 clock cycles: done rises on the 49th clock edge after en, 2.40
to 2.45 us at 20 MHz (2.426 us in the benches). A power-on reset cell holds the controller
in its reset state while the supply ramps, whatever en does.

```
 rfin ─┬─ Cin ─ X ─────────── lna_core: CG ─ cascode ─ R_CG ─────────── outp ──┬─ 200 fF
       │ 50Ω    │ R_X                                                          ├─ pkdet (os trim) ─ holdp ─┐
       │        └─ Cc ─ gcs ── lna_core: CS ─ cascode ─ R_CS ── C_eq ── outn ──┼─ pkdet ─ holdn ───────────┤
       │           R_B (lna_input)                                             └─ 200 fF                   │
 iref ── bias_mirror ── trim_dac (5 bit, CS reference) ◄── code[4:0]                         strongarm ◄───┘
 en, clk ── kit buffers ── cal_ctrl (d_cosim) ── det_en, det_clamp, det_rst, cmp_clk, os[5:0], done
 por (power-on reset) ── por_n ─┘
```

| Cell | What it is | Source |
|---|---|---|
| `lna_core` | CG (48 units W=2 L=0.15) with a 48-unit lvt cascode and R_CG (2 load units); CS (160 units) with a 240-unit lvt cascode and R_CS (8 load units); C_eq; MOS decaps on the three bias gates. Drawn | `xschem/lna_core.sch`, `layout/lna_core.tcl` |
| `lna_input` | Cin 21.8 pF and Cc 7.2 pF (stacked MIMs, X on the shared plate), R_X, R_B, bottom-plate and route estimates (`cw_*`) | `xschem/lna_input.sch` |
| `bias_mirror` | every bias from iref: CG gate (8-unit replica of CG and R_X), cascode gates, cascoded 7-unit CS replica; start-up followers on vbcg and vcascs that switch off at their level | `xschem/bias_mirror.sch` |
| `trim_dac` | binary-weighted 5-bit PMOS current DAC into the CS reference, 0.73 to 1.25 of nominal | `xschem/trim_dac.sch` |
| `pkdet` | source-follower peak detector with gate clamp, hold reset and the 6-bit offset trim in its gate bias (two instances; the outn one is held at mid code) | `xschem/pkdet.sch` |
| `strongarm` | StrongARM comparator with SR latch | `xschem/strongarm.sch` |
| `por` | power-on reset: a poly-resistor divider into a long nfet, with hysteresis; `por_n` low until the supply passes about 1.2-1.4 V | `xschem/por.sch` |
| `lna_analog` | all analog cells, control pins exposed | `spice/lna_analog.spice` |
| `hydrant_lna` | lna_analog, sky130_fd_sc_hd buffers, `cal_ctrl` in d_cosim | `spice/hydrant_lna.spice` |
| `cal_ctrl` | SAR calibration controller | `rtl/cal_ctrl.sv` |

## Commands

    make sim     # the calibration bench (whole circuit) at typical; prints its figures
    make test    # Python packages, build from source, pytest, signoff run, pending list

`make test` is what CI runs (`.ci/run`, which also installs what it uses). `make sim`
installs the measurement package first, then runs the whole circuit for about 9 minutes.
`make layout` draws the core into `build/layout/` and writes its merged extraction.

Longer runs are make targets outside CI. Each writes its figures, failed runs included,
into `doc/runs/`:

| Target | What it runs |
|---|---|
| `make blocks` | the block benches of the detector pair (`benches/blocks/pkdet_tb.sp`), the comparator (`strongarm_tb.sp`) and the bias start-up after en (`startup.sp`) at typical, with the kit's paths written from `$PDK_ROOT` into `build/blocks/corners.lib`; prints their figures (about 7 minutes) |
| `make pkdet-corners` | the detector pair's block bench at the four sign-off corners, each with its corner's tone, side by side; prints every figure (about 10 minutes on four cores) |
| `make phases` | the cal bench at tt and ss_hot with the test tone at eight phases against the clock, 0 to 315 degrees |
| `make mismatch` | the cal bench over 24 fixed-seed mismatch samples at tt, 8 at ss_cold and 16 at ss_hot; per corner the code and offset-trim margins, the worst and signed mean imbalance, and the samples that end worse than untrimmed by more than a code step |
| `make reenable` | the cal bench at tt with en low for 100 ns in the middle of the trim search |
| `make crossings` | the s11 and cal benches at the crossings of the ranges (slow and cold; fast and hot at 1.62 V; slow with low R and C, fast with high), and the RC check of the RF path at the same crossings (`benches/long/long_rc.toml`) |
| `make model-cal` | the controller in d_cosim around the Verilog-A model, over 25 path imbalances (-3 to +3 dB) and 42 detector offsets (-14.35 to +14.35 mV) |
| `make curves` | the rf and s11 benches at the four sign-off corners; redraws the datasheet's gain, noise-figure and S11 curves (`doc/curves.png`) |
| `make model-sweep` | the model bench at the four sign-off corners, then the Verilog-A model over every trim code and over input levels: IIP3 and gain (`doc/runs/model_sweep.md`, `doc/iip3.png`) |

You need these tools: xschem, ngspice 45 (with XSPICE, d_cosim and `vlnggen`), Verilator,
Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts (`$FLOW_HOME`), Magic and
netgen, the SKY130 kit under `$PDK_ROOT`, python3 with numpy, scipy and scikit-rf, and the
sign-off command `signoff`, which judges every row of the specification from the project's
benches. Its last line is the verdict, and only **SIGNOFF PASS** is signed off. SIGNOFF
OPEN means that everything that failed is on the pending list, `signoff/pending`, which CI
prints.

## Results

These figures come from the CI run of `.ci/run` on a clean clone of commit bbec0cf
(2026-12-23, 1019 s on 8 cores, with an empty HOME; two whole-circuit runs at a lower
priority shared the machine for part of it). `signoff run signoff/hydrant_lna.toml` ended
SIGNOFF OPEN: 34 of its 35 spec items are met, every row of the specification among them,
and the three planted faults are caught (cin_multiplier by s11, cs_cascode_bias by
model_gain, trim_polarity by the controller bench). The one item open is the project's
own row model_cal, listed in `signoff/pending`. `signoff run signoff/lna_core.toml` ended
SIGNOFF PASS: the drawn core is clean in DRC and LVS, meets core_gain at every corner, and
its planted layout fault is caught; and `signoff run signoff/lna_core_rc.toml` ended
SIGNOFF OPEN: every row on the RC extraction is met except the four listed in
`signoff/pending`, its figures within 0.005 dB of those at 2008924 and f0a09b0 below (see
RF path with its wiring). The hydrant_lna spec took 708 s of the run.

The gain, S11 and noise-figure rows and the model bench run on the extracted core (C only),
with the rest of the amplifier on its schematics, so signoff marks them "met on the
schematic". The cal rows run the whole circuit on transistors, with the extracted core
inside it. Worst is over the corners tt, ss_cold, ss_hot and ff_cold, and over eight
fixed-seed mismatch samples at tt where a row has them. The table is signoff's own
`spec/table.md` of that run, copied unchanged.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Voltage gain, differential output over antenna-pin voltage, least over 0.4-2.45 GHz, after calibration (extracted core) | at least 12 | 14.505 | dB | ss_hot | 14.505 | 17.128 | met on the schematic |
| S11, greatest over 0.4-2.45 GHz and over trim codes (extracted core) | at most -8 | -9.1483 | dB | ss_hot | -9.5648 | -9.1483 | met on the schematic |
| Noise figure at 2.45 GHz from .noise, after calibration (extracted core) | at most 5 | 4.658 | dB | ss_hot | 2.8842 | 4.658 | met on the schematic |
| Path imbalance \|CG/CS amplitude\| at the 400 MHz tone after calibration (transistors, whole circuit) | at most 1 | 0.1376 | dB | ss_hot | 0.016917 | 0.1376 | met on the schematic |
| Path imbalance after calibration, eight fixed-seed mismatch samples at typical (transistors, whole circuit) | at most 1 | 0.37343 | dB | tt sample 7 | 0.02237 | 0.37343 | met on the schematic |
| Calibration done, from enable to the done flag (transistors, whole circuit with its controller) | at most 2.5 | 2.4257 | us | ss_cold | 2.4255 | 2.4257 | met on the schematic |
| IIP3, tones at 2.40 and 2.41 GHz, after calibration (model) | at least -10 | 3.5522 | dBm | ss_cold | 3.5522 | 5.9708 | met on the schematic |
| Supply power with calibration finished and the detectors powered down (transistors) | at most 20 | 17.469 | mW | tt | 17.469 | 17.469 | met on the schematic |
| Model gain against the extracted transistors at 2.45 GHz, absolute difference (model and extracted core) | at most 0.5 | 0.11278 | dB | ss_cold | 0.0062532 | 0.11278 | met on the schematic |
| Whole circuit calibrates and amplifies: differential gain at the 400 MHz tone after done (transistors) | at least 12 | 20.075 | dB | tt | 20.075 | 20.075 | met on the schematic |
| Whole circuit calibrates and amplifies at every corner: gain at the 400 MHz tone after done (transistors) | at least 12 | 18.108 | dB | ss_hot | 18.108 | 21.741 | met on the schematic |
| Controller self-checking bench: failed checks | at most 0 | 0 |  | tt | 0 | 0 | met |
| Controller reset test in Icarus: outputs unknown after reset | at most 0 | 0 |  | tt | 0 | 0 | met |
| Controller through the stock OpenROAD flow: routing DRC and antenna violations | at most 0 | 0 |  | tt | 0 | 0 | met |
| Controller setup slack at the slow corner, 5% derate | at least 0 | 4.2065 | ns | tt | 4.2065 | 4.2065 | met |
| Controller hold slack at the slow corner, 5% derate | at least 0 | 0.2268 | ns | tt | 0.2268 | 0.2268 | met |
| Controller setup slack at the fast corner, 5% derate | at least 0 | 4.7431 | ns | tt | 4.7431 | 4.7431 | met |
| Controller hold slack at the fast corner, 5% derate | at least 0 | 0.1503 | ns | tt | 0.1503 | 0.1503 | met |
| Noise figure at 2.45 GHz, stretch (extracted core, typical) | at most 4 | 3.6753 | dB | tt | 3.6753 | 3.6753 | met on the schematic (stretch) |
| IIP3 from a two-tone transistor run at typical against the model, absolute difference | at most 2 | 0.2166 | dB | tt | 0.2166 | 0.2166 | met on the schematic (stretch) |
| Path imbalance before calibration, at the mid-scale reset code (printed) | no limit | 0.2778 | dB | tt | 0.0076419 | 0.73943 | measured on the schematic (stretch) |
| Noise figure from the noise-factor budget in Python, beside the .noise result (printed) | no limit | 3.2114 | dB | tt | 2.5927 | 4.0132 | measured on the schematic (stretch) |
| Controller from random flop states, en high and por_n low from time zero (Verilator, four seeds, clock running, clock late, en toggled): failed checks | at most 0 | 0 |  | tt | 0 | 0 | met |
| Calibration done, from enable to the done flag, en raised as a 1 us supply ramp passes 1.62 V (transistors, whole circuit with its controller and power-on reset) | at most 2.5 | 2.4257 | us | ss_cold vdd_ramp=1u | 2.4073 | 2.4257 | met on the schematic |
| Trim code found, codes left to either end of the DAC (transistors, whole circuit) | at least 3 | 7 |  | ss_cold | 7 | 14 | met on the schematic |
| Trim code found, codes left to either end of the DAC, eight fixed-seed mismatch samples at typical | at least 3 | 9 |  | tt sample 8 | 9 | 15 | met on the schematic |
| Offset trim code found, codes left to either end of the trim (transistors, whole circuit) | at least 1 | 31 |  | tt | 31 | 31 | met on the schematic |
| Offset trim code found, codes left to either end, eight fixed-seed mismatch samples at typical | at least 1 | 23 |  | tt sample 1 | 23 | 31 | met on the schematic |
| Path imbalance after calibration with the test tone at 135 degrees against the clock (transistors, whole circuit) | at most 1 | 0.062487 | dB | tt tone_phase=135 | 0.062487 | 0.062487 | met on the schematic |
| Controller in d_cosim around the Verilog-A model: runs ending more than one code from the model's balance code, over ten path imbalances and detector offsets | at most 0 | 2 |  | tt | 2 | 2 | missed |
| Power-on reset release, supply at por_n = vdd/2 rising, 1 us supply ramp (transistors) | at least 1.1, at most 1.5 | 1.4016 | V | ss_cold | 1.3026 | 1.4016 | met on the schematic |
| Power-on reset release, supply at por_n = vdd/2 rising, 1 ms supply ramp (transistors) | at least 1.1, at most 1.5 | 1.2093 | V | ff_cold | 1.2093 | 1.3313 | met on the schematic |
| Power-on reset held: greatest por_n/vdd from 0.6 V to 50 mV below the release, 1 us ramp (transistors) | at most 0.2 | 0.033614 |  | ff_cold | 0.00047346 | 0.033614 | met on the schematic |
| Power-on reset held: greatest por_n/vdd from 0.6 V to 50 mV below the release, 1 ms ramp (transistors) | at most 0.2 | 5.4988e-06 |  | ss_cold | 7.1565e-07 | 5.4988e-06 | met on the schematic |
| Power-on reset hysteresis: release on the 1 ms ramp up less the supply at which por_n falls on a 1 ms ramp down (transistors) | at least 0.03 | 0.096584 | V | ff_cold | 0.096584 | 0.10331 | met on the schematic |
| Power-on reset supply current, released, at the corner's supply (transistors) | at most 5 | 2.3681 | uA | ss_hot | 1.9654 | 2.3681 | met on the schematic |
| IIP3 from a two-tone transistor run at ss_hot against the model, absolute difference | at most 2 | 0.85597 | dB | ss_hot | 0.85597 | 0.85597 | met on the schematic |
| Noise figure at 0.4 GHz, for the 402 MHz implant links (printed) | at most 5 | 4.6007 | dB | ss_hot | 3.0914 | 4.6007 | met on the schematic (stretch) |
| Code steps over which \|outp\|/\|outn\| at 400 MHz rises to within 0.6 dB of balance, over all 32 codes (extracted core, C only) | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| The .ac balance code at 400 MHz, codes left to either end of the DAC (extracted core, C only) | at least 3 | 7 |  | ss_cold | 7 | 14 | met on the schematic |

| Corner | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| Trim code found | 14 | 7 | 20 | 13 |
| Offset trim code found | 31 | 31 | 31 | 31 |
| .ac balance code, extracted core (C only) | 14 | 7 | 18 | 14 |
| NF at 0.4 GHz, extracted core (dB) | 3.72 | 3.22 | 4.60 | 3.09 |
| Capacitance at X, extracted core, worst code (fF) | 853 | 873 | 837 | 875 |
| Model's balance code | 15 | 9 | 19 | 15 |
| Model IIP3 at that code (dBm) | 5.07 | 3.55 | 3.92 | 5.97 |
| Model gain error at 2.45 GHz (dB) | 0.024 | 0.113 | 0.006 | 0.024 |

The drawn core alone (`signoff/lna_core.toml`, same run):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Voltage gain, differential output over antenna-pin voltage, least over 0.4-2.45 GHz, extracted core at trim code 16 | at least 12 | 14.396 | dB | ss_hot | 14.396 | 17.246 | met |

What you should know about these margins:

- With the wiring counted (the RC check below), NF at ss_hot is 4.90 dB at 2.45 GHz and
  4.78 dB at 0.4 GHz against the 5.0 dB limit; the goal of 4.5 dB is not met, and
  `signoff/pending` gives the three attempts and the next lever. On the C-only netlist the
  sign-off reads 4.66 and 4.60 dB there.
- The calibration over mismatch: at ss_hot the held level moves only 1.44 mV a dB and a
  code step is 0.05 dB, so what the offset zeroing cannot remove (the detectors' gain
  mismatch, the zeroing residue) spreads the code widely. `make mismatch` at fecd492
  (doc/runs/mismatch.md) keeps every sample within the 1.0 dB row (worst 0.530 dB at tt,
  0.890 dB at ss_cold, 0.474 dB at ss_hot), but two of 16 samples at ss_hot and two of 8 at
  ss_cold end at code 31, and at ss_cold that is a zeroing gone wrong on a held difference
  that still drifts. Both are in `signoff/pending` (mismatch_code_margin, mismatch_ss_cold,
  cal_accuracy).
- At ss_cold the CS cascode runs short of headroom at the top codes, and on the C-only
  netlist |outp|/|outn| turns up again from code 26, 0.71 dB below balance, outside the
  calibration's 0.6 dB error budget; the RC netlist stays monotonic.
- The model's cubic terms now settle as long as the two-tone bench: the model's IIP3 is
  0.22 dB from the two-tone transistor run at tt and 0.86 dB at ss_hot (rows iip3_twotone
  and iip3_twotone_hot). The IIP3 row itself (model, at least -10 dBm) keeps 13.5 dB of
  margin, at ss_cold.
- The controller around the model misses its balance code by two codes in 2 of the ctrl
  bench's 10 cases and in 33 of 1025 cases of `make model-cal` (doc/runs/model_cal.md):
  the trim search rounds down, and the zeroing residue adds to it (`signoff/pending`,
  model_cal).

The long runs (tone phases, mismatch, model-cal) were run on this design and are recorded
in `doc/runs/` with their commit; the re-enable and crossings records are from earlier
designs, at the commits they name. `doc/design_review.rst` names the run that covers each
review finding.

## RF path with its wiring

The sign-off and every whole-circuit run simulate the core's C-only extraction. The RC check
counts the wiring: `signoff/lna_core_rc.toml` includes the core's locked limits and
simulates signoff's own RC extraction of `lna_core` (about 17,000 wire resistors, one
device a finger) with the rest of the amplifier on its schematics, at the four sign-off
corners. It runs the locked `core` bench (code 16) and the bench `rfcheck`
(`python3 -m hydrant.rfcheck`):

1. an .ac over all 32 trim codes finds the balance code, the code nearer the 0 dB
   crossing of |outp|/|outn| at 400 MHz. It is the amplifier's own balance, not the code
   that a calibration finds, and every figure below is taken at it;
2. at that code it measures the least gain over 0.4-2.45 GHz, NF at 0.4 and 2.45 GHz by
   .noise, and the same on the C-only netlist at the same code, so that the gain and NF
   that the wiring costs print beside them;
3. S11 is the greatest over the band and over all 32 codes;
4. the noise is split by device group from the simulated netlist, with the wire
   resistors' share of F - 1 net by net.

The kit's models carry no gate resistance (rgatemod = 0). Magic's RC extraction joins
each finger's gate at the middle of its channel, behind the poly contacts and the poly up
to there, which is more than the distributed value Rsh (W/nf)/(3 n^2 L) + R_contact/n of a
finger contacted at n ends. The bench therefore adds nothing to the RC netlist, and fails
if any finger holds less than that estimate. On a C-only netlist it adds the estimate in
series with each gate.

| Corner | Code C-only / RC | Gain C-only / RC (dB) | NF 2.45 GHz C-only / RC (dB) | NF 0.4 GHz C-only / RC (dB) | Wiring share of F - 1 | Gain lost to wiring (dB) |
|---|---|---|---|---|---|---|
| tt | 14 / 18 | 15.92 / 15.53 | 3.72 / 3.85 | 3.75 / 3.85 | 0.092 | 0.53 |
| ss_cold | 7 / 14 | 16.13 / 15.66 | 3.26 / 3.37 | 3.26 / 3.33 | 0.095 | 0.72 |
| ss_hot | 18 / 24 | 14.45 / 14.05 | 4.71 / 4.90 | 4.63 / 4.77 | 0.078 | 0.55 |
| ff_cold | 14 / 14 | 17.16 / 16.74 | 2.94 / 3.04 | 3.13 / 3.19 | 0.106 | 0.43 |

Gain and NF here are at the .ac balance code of each netlist, from the CI run at 2008924:
the C-only figures from the bench `rfcheck` of `signoff/hydrant_lna.toml` (the drawn-finger
gate estimate added), the RC ones from `signoff/lna_core_rc.toml`. The gain lost to the
wiring is the C-only netlist less the RC one at the RC balance code.

The wiring's own noise stays under 0.1 of F - 1 but at ff_cold (0.106), and its gain loss
(0.43-0.72 dB) is above the 0.3 dB target: most of it is the contact resistance that
Magic puts behind every diffusion stripe. Both, and the 4.5 dB NF goal, are listed in
`signoff/pending`. `make crossings` runs the same bench at the crossings
(`doc/runs/crossings.md`, at 7cae14d): there NF reaches 4.43 dB (x_ff_hot_lv) and the
balance code 27 (x_ss_lowrc), and every row but the gain loss is met.

The rows of `signoff/lna_core_rc.toml`, from `signoff run signoff/lna_core_rc.toml` on a clean
clone of commit f0a09b0 (the CI run's figures, with one row's wording changed), signoff's
own `spec/table.md` copied unchanged:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Voltage gain, differential output over antenna-pin voltage, least over 0.4-2.45 GHz, extracted core at trim code 16 | at least 12 | 13.847 | dB | ss_hot | 13.847 | 16.8 | met |
| Noise figure at 2.45 GHz, RC-extracted core with gate resistance, at the .ac balance code (not the calibration's) | at most 5 | 4.9027 | dB | ss_hot | 3.04 | 4.9027 | met |
| Noise figure at 0.4 GHz, RC-extracted core with gate resistance, at the .ac balance code (not the calibration's) | at most 5 | 4.7744 | dB | ss_hot | 3.1879 | 4.7744 | met |
| Voltage gain, least over 0.4-2.45 GHz, RC-extracted core with gate resistance, at the .ac balance code (not the calibration's) | at least 12 | 14.048 | dB | ss_hot | 14.048 | 16.737 | met |
| S11, greatest over 0.4-2.45 GHz and over all 32 trim codes, RC-extracted core with gate resistance | at most -8 | -9.108 | dB | ss_hot | -9.6104 | -9.108 | met |
| The .ac balance code at 400 MHz, codes left to either end of the DAC (RC-extracted core) | at least 3 | 7 |  | ss_hot | 7 | 14 | met |
| Noise figure at 2.45 GHz at most 4.5 dB, RC-extracted core, at the .ac balance code (margin goal) | at most 4.5 | 4.9027 | dB | ss_hot | 3.04 | 4.9027 | missed |
| Noise figure at 0.4 GHz at most 4.5 dB, RC-extracted core, at the .ac balance code (margin goal) | at most 4.5 | 4.7744 | dB | ss_hot | 3.1879 | 4.7744 | missed |
| Voltage gain at least 13 dB over 0.4-2.45 GHz, RC-extracted core, at the .ac balance code (margin goal) | at least 13 | 14.048 | dB | ss_hot | 14.048 | 16.737 | met |
| Wire resistors' noise at 2.45 GHz as a share of F - 1, RC-extracted core at the .ac balance code | at most 0.1 | 0.10593 |  | ff_cold | 0.078155 | 0.10593 | missed |
| Wire resistors' noise at 0.4 GHz as a share of F - 1, RC-extracted core at the .ac balance code | at most 0.1 | 0.074612 |  | ff_cold | 0.063766 | 0.074612 | met |
| Least gain over 0.4-2.45 GHz lost to the wiring: C-only merged netlist less RC extraction, same code | at most 0.3 | 0.72028 | dB | ss_cold | 0.431 | 0.72028 | missed |
| Wire resistors on the four gate nets, the gates' own poly included, noise at 2.45 GHz as a share of F - 1 (printed) | no limit | 0.042988 |  | tt | 0.03427 | 0.053037 | measured (stretch) |
| Noise figure at 2.45 GHz added by the wiring and gate resistance, against the C-only merged netlist (printed) | no limit | 0.21858 | dB | tt | 0.1632 | 0.291 | measured (stretch) |
| Code steps over which \|outp\|/\|outn\| at 400 MHz rises to within 0.6 dB of balance, over all 32 codes (RC-extracted core) | at most 0 | 0 |  | tt | 0 | 0 | met |

## Verilog-A model

`model/hydrant_lna.va` is the behavioural model of the amplifier. `make model` compiles it
with OpenVAF into `build/model/hydrant_lna.osdi`, which ngspice loads with `pre_osdi`. It
is continuous-time only, so the trim code is a static input (the code pins read as levels).

| Part | Equation | Parameters |
|---|---|---|
| Input | i = g1 v + g3 v^3, beside cin | g1, g3, cin |
| CG path | outp = vcm + rcg i + b3cg v^3, through one pole | rcg, b3cg, fcg |
| CS path | outn = vcm - (gcs v + a3cs (gcs/acs) v^3), through one pole | acs, gm_law, a3cs, fcs |
| CS gain | gcs = acs ((44 + code)/(44 + 16))^gm_law, since the CS bias is 44 + code DAC steps | code_ref, dac_fixed |
| Noise | white noise at each output | ncg, ncs |
| Calibration view | detected amplitude of each path, a smooth comparator, the offset trim | imbalance_db, det_offset, os_lsb, os_release |

Because the CG current flows both into the input and to `outp`, the distortion of the input
node reaches the two outputs as the paths are balanced, and cancels there as it does in the
circuit.

The `model` bench (`python3 -m hydrant.model`) characterises the model at each corner from
block runs through signoff's header and netlist, so the core is the extracted one:

1. .ac at codes 0, 8, 16, 24 and 31 gives the input admittance, each path's gain and pole,
   and the CS gain law;
2. the model's balance code is where the two paths are equal at 400 MHz, as the calibration
   balances them;
3. at that code, .noise splits the output noise at 2.45 GHz between the paths, and
   single-tone transients at 2.4 GHz at -30 and -20 dBm give the cubic terms from each
   path's compression, with the two-tone bench's settling and solver settings (125 ns
   before the fit window, 20 ps step, reltol 1e-4, KLU, 48 periods fitted);
4. the model then runs at that code: its gain at 2.45 GHz against the transistors'
   (`model.gain_error_db`), and two tones at 2.40 and 2.41 GHz at -30 dBm a tone
   (`model.iip3_dbm`).

The `twotone` bench runs the same two tones on the transistors at tt and at ss_hot at three
levels and prints the difference from the model's IIP3 at the same code (rows iip3_twotone
and iip3_twotone_hot, at most 2 dB). `make model-sweep` records
the model's IIP3 and gain over every code and over input level at each corner
(`doc/runs/model_sweep.md`, `doc/iip3.png`), and `make model-cal` runs the controller around
the model over a grid of path imbalances and detector offsets (`doc/runs/model_cal.md`).

## Drawn core

![lna_core layout](doc/lna_core_layout.png)

The core is drawn by `layout/lna_core.tcl` (about 92 x 86 um) with Magic's device
generators. The script reads the device counts and sizes from `xschem/lna_core.sch`, so the
layout follows the schematic. `signoff/lna_core.toml` judges the core alone, with the rest
of the amplifier on its schematics.

The CG and CS devices are placed in 13 rows of 16 fingers, 3 CG and 10 CS in the
common-centroid order bbbabbabbabbb (a = CG, b = CS, from the bottom), between a dummy row
at each end and two dummy fingers at each side. Each row carries its own cascode to the
right of the dcg and dcs trunks: 16 fingers in a CG row, 24 in a CS row, and a 6-finger
dummy fills the rest of a CG row. The load units are placed in the order bbabbbbabb
(a = R_CG, b = R_CS) with a dummy unit at each end.

The RF path is drawn for low resistance. Every gate is contacted at both ends: at L = 0.15
um the generator contacts the fingers alternately at the top and the bottom, so the script
adds a second row of poly heads further out and joins both rows under one li, metal1 and
metal2 bar at each end of a row. The source stripes of the CG and CS devices carry metal1
over their full height, and each row's source track is strapped on metal3 to a metal4 trunk
(x for the CG rows, vss for the CS rows). The cascode drains run on metal2 to the metal4
output trunks, and the gate lines to metal3 trunks at the outer edges. The bias gates are
decoupled inside the core by nfet capacitors held in inversion by their bias:

| Device | Gate | Size | Capacitance |
|---|---|---|---|
| MDBCG | vbcg | 96 fingers of W = 4, L = 1 (left column) | 3.1 pF |
| MDCASG | vcascg | 32 fingers of W = 4, L = 1 (above C_eq) | 1.0 pF |
| MDCASS | vcascs | 32 fingers of W = 4, L = 1 (above C_eq) | 1.0 pF |

The ports are labelled on their trunks (metal4 for x, vss, outp and outn, metal3 for gcs,
vbcg, vcascg and vcascs) and vdd on the supply bus over the loads, where the level above
joins them. `make layout` also writes `build/layout/lna_core_gates.txt`, the number of
contacted ends of each gate net, for the gate-resistance estimate of the RC check.

`layout/port_resistance.py` solves the RC extraction
(`signoff extract signoff/lna_core_rc.toml lna_core`) as a resistor network from each port
to the joined terminals of each device. Magic places each gate terminal at the middle of
its channel and each source or drain terminal behind the stripe's diffusion contacts, so
about 280 ohm per finger contacted at both ends and about 43 ohm per stripe are the
fingers' own share (1.8 ohm on gcs, 5.8 ohm on vbcg and vcascg, 0.5 ohm on vss and 1.8
ohm on x).

| Port to terminals | Before the rework (ohm) | Drawn (ohm) |
|---|---|---|
| gcs to the CS gates | 4.05 | 2.33 |
| vss to the CS sources | 3.31 | 0.72 |
| vbcg to the CG gates | 12.7 | 7.59 |
| x to the CG sources | 5.33 | 2.22 |
| vcascg to the CGC gates | 13.0 | 7.62 |
| vcascs to the CSC gates | 3.01 | 1.76 |
| outp to the CGC drains | 4.60 | 3.66 |
| outn to the CSC drains | 1.13 | 0.91 |

`make layout` also writes `build/layout/lna_core_merged.spice`, the netlist that
`signoff/lna_core.toml` and `signoff/hydrant_lna.toml` simulate (`extracted`). Magic extracts a flattened copy of the core
(capacitance only), and `layout/merge_devices.py` merges the fingers of each transistor
into one device with the schematic's name, width, finger count and orientation, sums the
drawn junction areas and perimeters, and drops the shorted dummies. The whole-circuit
transients then run as fast as on the schematic (a 400 ns slice of the cal deck: 0.9 times
the schematic's time), where a device for each row ran 1.7 to 2.9 times slower. LVS
matches this netlist against the schematic, and its capacitance equals Magic's own.

## Layout of the repository

- `xschem/`: leaf cells (schematic and symbol), netlisted by the Makefile into `build/netlist/`
- `spice/`: the hand-written levels above them
- `layout/`: the drawn core (`lna_core.tcl`, Magic's device generators), its merged
  extraction (`lna_core_extract.tcl`, `merge_devices.py`) and the port-resistance solver
  (`port_resistance.py`)
- `rtl/`: the controller and its d_cosim wrapper; `benches/ctrl/`: its self-checking bench,
  reset test, random-start case (Verilator) and the calibration around the model; `flow/`: the controller through the kit's stock OpenROAD flow
- `benches/`: ngspice decks `cal`, `s11`, `rf`, `core`, `por`, the `twotone` bench; `benches/blocks/`: block benches
  (detector pair, comparator, bias start-up, headroom);
  `benches/long/`: the long runs' configurations and recorder
- `model/`: the Verilog-A model; `hydrant/model.py` characterises and runs it
- `hydrant/`: the measurement package (tone phasors, S11, gain, noise figure, noise budget,
  the noise split by device group from the simulated netlist, two-tone IM3) and the RC
  check's bench (`rfcheck.py`)
- `signoff/`: the sign-off configurations (`hydrant_lna`, `lna_core`, and `lna_core_rc` for
  the RC check), the locked limits and the pending list
- `tests/`: pytest tests, test inputs (`tests/cases/`), planted faults (`tests/faults/`)
- `doc/`: `design_review.rst` (every review finding, its fix and the run that covers it),
  `failures.md` (design failures met, cause and fix), `runs/` (the long runs' records),
  `datasheet.md` with its curves, and the layout picture
