# hydrant-lna datasheet

hydrant-lna is an inductorless, wideband noise-cancelling low-noise amplifier for the
receiver of a body-worn medical radio, 402 MHz to 2.45 GHz, on SKY130 with 1.8 V devices.
You connect the antenna port to `rfin` and take the amplified signal differentially from
`outp` and `outn`. A cascoded common-gate (CG) stage matches `rfin` to 50 ohm and drives
`outp`. A cascoded common-source (CS) stage on the same input node drives `outn` with the
opposite sign. When the two path gains are equal, the noise and distortion of the CG device
cancel at the differential output. The amplifier sets that balance itself each time you
raise `en`, from a test tone that you apply at `rfin` during start-up.

```
             ┌─ X ── CG stage, cascode, R_CG ────────── outp ──► peak detector ─┐
 rfin ── Cin ┤                                                    (offset trim) ├──► StrongARM
             └─ Cc ─ CS stage, cascode, R_CS, C_eq ──── outn ──► peak detector ─┘        │
                      ▲ CS bias                                                          ▼
 iref ──► bias mirror ──► trim DAC ◄── code4..code0 ◄─────────────────────────────── cal_ctrl (SAR) ◄── en, clk
                                                                                         └──► done
```

The input capacitor Cin (21.8 pF) blocks DC at `rfin`. The bias mirror derives every bias
from the reference current at `iref`. The trim DAC sets the CS bias current from 0.73 to
1.25 times its nominal value in 31 equal steps, with code 16 at nominal. Two source-follower
peak detectors, a StrongARM comparator and the SAR controller `cal_ctrl` serve the
calibration alone. When it ends, the detectors are powered down and the controller stops
its clock.

## Pins

| Pin | Direction | Function | Level |
|---|---|---|---|
| `vdd` | supply | supply of every block | 1.62 to 1.98 V |
| `vss` | supply | ground | 0 V |
| `rfin` | analog input | antenna port, matched to 50 ohm; DC-blocked inside by Cin | RF only, no DC path in the IP |
| `outp` | analog output | in-phase output (CG path), resistive load R_CG | 1.37 V DC, 366 ohm at tt |
| `outn` | analog output | inverted output (CS path), resistive load R_CS | 1.09 V DC, 89 ohm at tt |
| `iref` | analog input | bias reference, a diode-connected NMOS to `vss` | 10 uA into the pin |
| `clk` | digital input | calibration clock | 20 MHz, CMOS levels of `vdd` |
| `en` | digital input | high: bias on and calibration starts; low: bias off and controller cleared | CMOS levels of `vdd` |
| `code4` to `code0` | digital outputs | trim DAC code, `code4` the MSB; 10000 while `en` is low | CMOS, sky130_fd_sc_hd__buf_2 drive |
| `done` | digital output | high when calibration has finished | CMOS, sky130_fd_sc_hd__buf_2 drive |

The DC levels and output resistances are at typical (tt) and the code that the calibration
found there (14), from the rf testbench of the CI run at commit fed9f8a. Every figure in this datasheet is taken with 200 fF on each
output, as the testbenches load them. The code pins are outputs only, so you can read the
code that the calibration found but you cannot load one.

## Supply, reference and operating range

The amplifier runs from a single supply of 1.62 to 1.98 V (1.8 V nominal) over -20 to
85 C. It needs a reference current of 10 uA into `iref`, which you supply from a current
source to `vdd`. The pin is the gate and drain of the reference diode, an NMOS to `vss`.

The figures are judged at four sign-off corners:

| Corner | Process | vdd | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| tt | typical | 1.8 V | 27 C | typical |
| ss_cold | slow | 1.62 V | -20 C | high |
| ss_hot | slow | 1.62 V | 85 C | low |
| ff_cold | fast | 1.98 V | -20 C | high |

## Start-up

To start the amplifier, run `clk` at 20 MHz, apply the test tone at `rfin`, and raise `en`
once the supply is inside 1.62 to 1.98 V, just after power-up as at any later time. The
controller then runs a fixed sequence of 49 clock cycles and raises `done` on the 49th
rising edge of `clk` after `en` rises. At 20 MHz that is 2.40 to 2.45 us after `en`,
depending on where `en` falls within the clock period (2.4255 us in the benches, where
`en` rises 25 ns before a clock edge).

| Phase | Clock cycles | What happens |
|---|---|---|
| Synchronisation | 3 | `en` passes a two-flop synchroniser and the controller leaves reset; the detectors stay off |
| Start | 4 | bias settles; detectors powered, their gates clamped to their bias, holds reset for the first 3 cycles |
| Offset zeroing | 6 x 2 | one bit of the 6-bit offset trim per step, MSB first: trial, then comparator strobe; gates stay clamped, so the detectors see no signal |
| Trim search | 5 x 6 | one bit of the trim code per step, MSB first: trial with gates clamped and holds reset (2 cycles), gates released (1), holds released while the detectors track the tone (2), comparator strobe (1) |
| Done | | detectors powered down, `done` high, trim code held; the controller stops its own clock |

During the search the code pins show each trial code, so use the code only after `done`
is high. The amplifier amplifies during calibration too, but its gain then follows the
trial codes.

The test tone must be present at `rfin` from the rise of `en` until `done`. The
testbenches apply 400 MHz at -25 dBm available from a 50-ohm source, coherent with `clk`
(exactly 20 periods of the tone per clock period). No other tone frequency or level was
simulated.

### Power-up

A power-on reset cell (`por`) holds every flop of the controller and its clock gate in
the reset state while the supply is low, whatever `en` does, so the part never powers up
with `done` high or in the middle of a sequence. Its output rises when the supply passes
1.21 to 1.40 V (lower on a slow ramp than on a fast one) and falls again about 0.1 V
below that; it draws 2.0 to 2.4 uA (the por bench at the four corners, 1 us and 1 ms
ramps, in the CI run at commit fed9f8a).

What follows the release depends on `en`:

- `en` low as the reset releases, raised once the supply is inside 1.62 to 1.98 V: the
  controller takes `en` at once, and `done` rises on the 49th clock edge after `en`, as on
  a part powered up long before. With the supply ramped from 0 to the corner's value in
  1 us, `clk` running from time zero and `en` raised as the supply passes 1.62 V, `done`
  rose 2.426 us after `en` at tt, ss_cold and ss_hot and 2.407 us at ff_cold, with a path
  imbalance of 0.017 to 0.098 dB after calibration (row cal_time_ramp; `signoff sim
  signoff/hydrant_lna.toml cal --at vdd_ramp=1u` at the four corners, commit f892ab9).
- `en` already high as the reset releases (tied high, or raised before the release): the
  controller waits 16 more clock cycles (0.8 us at 20 MHz) before it takes `en`, so `done`
  rises on the 65th clock edge after the release. The hold covers a supply that rises
  faster than about 0.5 V/us (0 to 1.8 V in 3.5 us or less, reckoned from the lowest trip
  point, 1.21 V); on a slower ramp it can end before the supply is in range, and the
  calibration then balances the paths at the wrong supply. Run `clk` while the supply
  ramps: the hold counts clock cycles. At tt with `en` raised at 0.05 V of the same 1 us
  ramp, `done` rose on the 65th clock edge after the release (3.95 us after `en`), and the
  calibration found code 14 with an imbalance of 0.063 dB, as with the supply held
  (`signoff sim signoff/hydrant_lna.toml cal --corner tt --samples 0 --at vdd_ramp=1u --at
  en_at=0.05 --at t_run=4.5e-6`, commit 0a1c2db).

`en` low at any time after the release ends the hold at once. So on a slow ramp, or
whenever the supply may not yet be in range when the calibration starts, drop `en` (for
at least one clock cycle) and raise it again once the supply is inside 1.62 to 1.98 V.
`clk` need not run while `en` is low (the controller bench stops it through a power-on reset
and a rise of `en`).

The controller was run from random flop states (Verilator, four fixed seeds) with `en`
high from time zero, with the clock running, starting late and with `en` toggled: `done`
never rose before a full sequence (row ctrl_random_start).

### Bias start-up and settling

The bias mirror has start-up followers on the CG gate bias and the CS cascode bias, which
switch off once those nodes reach their level, so the supply current does not overshoot at
enable. In the cal bench at tt (`signoff sim signoff/hydrant_lna.toml cal --corner tt
--samples 0` at commit 503160c; currents averaged over one tone period), the supply
current rises from its level with `en` low (12.8 uA; see Power) past 9 mA within 90 ns of
`en` and stays between 10.0 and 10.6 mA (detectors on) until the trim search, and outn
stays at or above 1.01 V; the first zero strobe is taken 376 ns after `en`. On the bias
block bench (`make blocks`, startup.sp at code 16) the supply current is within 1% of its
final value 200 to 233 ns after `en` at the four corners.

When `done` rises, the detectors power down: the supply current rises to 13.4 mA for
about 25 ns, outn dips to 0.77 V and then overshoots by 40 mV, and both outputs and the
supply current are within 1% of their final level 135 ns after `done` (same run, code
14). After that the supply current is 9.70 mA at tt.

After `done`, `clk` can be stopped in either state, because the controller gates its own
clock with `done` and only `en` low releases it again. `clk` must run whenever `en` is high
and `done` is low.

When `en` falls, the bias mirror and the trim DAC are switched off, and the controller
clears every flop of the sequence without waiting for `clk`, so `done` falls and the code
pins return to 10000. With its bias off, the amplifier has no gain while `en` is low. When
`en` rises again, a full calibration runs, with no power-on hold. On the
five-bit design this was simulated at tt with `en` low for 100 ns in the middle of the
trim search (`make reenable`, started from commit e24ad9c with uncommitted changes): the
second calibration found the same code as an uninterrupted one. It was not rerun on this
design.

## Calibration

The channel noise of the CG device appears at `outp` and, through the voltage it makes at
the input node X and the inverting CS stage, at `outn` with the same sign. The antenna
signal reaches the two outputs with opposite signs. The CG noise and distortion therefore
cancel at `outp - outn` only when the gain from X to `outp` equals the gain from X to
`outn`. The CG path gain is set by the input match and R_CG, whereas the CS path gain
follows gm_CS x R_CS, and the two drift apart with process, supply, temperature and
mismatch. The calibration trims the CS bias current until the two outputs have equal
amplitude at the test tone.

Each output drives a source-follower peak detector, and the StrongARM comparator compares
the two held voltages at each strobe. An offset between the detectors, or in the
comparator, would shift the balance point, so the controller first zeroes it. With both
detector gates clamped to their bias, it searches the 6-bit offset trim in the gate bias
of the `outp` detector from 100000, keeping the largest code that the comparator accepts.
Each trim unit sinks a copy of the reference current, divided by a local 135-unit diode,
through the trim resistor, so a step follows the resistor corner alone: 0.46 mV of held
difference at tt, 0.45 mV at ss_cold, 0.36 mV at ss_hot and 0.56 mV at ff_cold, worth
0.17, 0.12, 0.25 and 0.13 dB of path imbalance at the tone level of each corner, and the
range is about +-11.4 mV (ss_hot) to +-17.7 mV (ff_cold) (`make pkdet-corners`, the
detector block bench at the four corners, at commit 49027d1). While the gates are released, half a step is taken off the `outp` side
from a tap in the middle of the trim resistor, so the residue of the zeroing is centred.
The `outn` detector's trim is fixed at mid code. The controller then searches the 5-bit
trim code from 10000, keeping each trial bit when the `outp` amplitude is the greater,
because more CS current raises the `outn` amplitude.

How well it balances the paths, from named runs:

| Case | tt | ss_cold | ss_hot | ff_cold | Run |
|---|---|---|---|---|---|
| Imbalance after calibration, nominal part (dB) | 0.063 | 0.042 | 0.138 | 0.017 | CI run at fed9f8a |
| Imbalance before calibration, code 16 (dB) | 0.278 | 0.739 | 0.008 | 0.363 | CI run at fed9f8a |
| Trim code found, nominal part | 14 | 7 | 20 | 13 | CI run at fed9f8a |
| Imbalance after calibration, worst of the mismatch samples (dB) | 0.530 | 0.890 | 0.474 | not run | make mismatch at fecd492 (24, 8, 16 samples) |
| Signed mean over the mismatch samples (dB, outp over outn) | -0.084 | -0.245 | -0.105 | not run | make mismatch at fecd492 |
| Trim codes over the mismatch samples | 11 to 28 | 5 to 31 | 12 to 31 | not run | make mismatch at fecd492 |
| Trim codes over eight tone phases | 14 at all eight | not run | 18 to 20 | not run | make phases at fecd492 |

One step of the offset trim is worth 0.12 to 0.25 dB over the corners, and a step of the trim
DAC 0.05 to 0.08 dB, so what the zeroing leaves (up to half an offset step) and what it
cannot see (the detectors' gain mismatch, which it zeroes without a signal) set the
accuracy more than the DAC's step does.

## Power

The supply power after calibration, with the detectors powered down, is given in the
results table. The supply current in the other states includes the 10 uA reference:

| State | Supply current at tt |
|---|---|
| `en` low, `clk` running | 12.8 uA |
| calibration, mean from `en` to `done` | 9.4 mA |

With `en` low the current is the reference, the power-on reset's 2.36 uA (por bench, in
the results table) and 0.4 uA more, which that run does not break down. It is the mean
over the 50 ns before `en` rises in the cal bench at tt (`signoff sim
signoff/hydrant_lna.toml cal --corner tt --samples 0` at commit f892ab9), once the circuit
has settled from the simulator's operating point; the calibration's mean is from the tt
cal run named under Curves.

## Results

The figures come from three kinds of simulation, named in the Source column:

- extracted core: `lna_core` from its C-only layout extraction, with the other analog
  cells on their schematics (the rf and s11 testbenches);
- whole circuit: `hydrant_lna` on transistors, with the extracted core, the kit's
  sky130_fd_sc_hd buffers and `cal_ctrl` in d_cosim through Verilator (the cal testbench);
- model: the Verilog-A model of the amplifier (`model/hydrant_lna.va`), characterised at
  each corner from block runs on the extracted core and the other cells' schematics, and
  run at its own balance code (IIP3 and the model's gain).

The controller rows come from its RTL testbenches in Icarus and from the kit's stock
OpenROAD flow. Min and Max are taken over the corners that the run simulated (and over the
mismatch samples where a row has them). Typ is the value at tt, or the mean over the
samples at tt. A row whose testbench was not part of the run reads "not in this run".

The table below was generated from the CI run of `.ci/run` on a clean clone of commit
bbec0cf (2026-12-23, on 8 cores), which ran every row at the four corners and the
mismatch rows over eight samples at tt.

<!-- Results table: generated by doc/datasheet_table.py from the CI run of .ci/run on a clean clone of commit bbec0cf. Regenerate it; do not edit it by hand. -->

| Parameter | Min | Typ | Max | Unit | Limit | Source |
|---|---|---|---|---|---|---|
| Voltage gain, least over 0.4-2.45 GHz | 14.51 | 15.93 | 17.13 | dB | at least 12 | extracted core |
| Gain at the 400 MHz tone after calibration | 18.11 | 20.08 | 21.74 | dB | at least 12 | whole circuit |
| Gain at the 400 MHz tone after calibration, typical row | 20.08 | 20.08 | 20.08 | dB | at least 12 (tt) | whole circuit |
| S11, greatest over 0.4-2.45 GHz and trim codes 0, 16, 31 | -9.565 | -9.42 | -9.148 | dB | at most -8 | extracted core |
| Noise figure at 2.45 GHz | 2.884 | 3.675 | 4.658 | dB | at most 5 | extracted core |
| Noise figure at 2.45 GHz, stretch goal | 3.675 | 3.675 | 3.675 | dB | at most 4 (tt), stretch | extracted core |
| Noise figure at 0.4 GHz | 3.091 | 3.723 | 4.601 | dB | at most 5, stretch | extracted core |
| Noise figure at 2.45 GHz from the noise budget | 2.593 | 3.211 | 4.013 | dB | printed | extracted core |
| IIP3, tones at 2.40 and 2.41 GHz | 3.552 | 5.074 | 5.971 | dBm | at least -10 | model |
| IIP3 of a two-tone transistor run against the model | 0.2166 | 0.2166 | 0.2166 | dB | at most 2 (tt), stretch | transistors and model |
| Model gain against the extracted core at 2.45 GHz | 0.006253 | 0.02412 | 0.1128 | dB | at most 0.5 | model |
| Supply power after calibration | 17.47 | 17.47 | 17.47 | mW | at most 20 (tt) | whole circuit |
| Calibration time, en to done | 2.425 | 2.426 | 2.426 | us | at most 2.5 | whole circuit |
| Calibration time, en to done, en raised as a 1 us supply ramp passes 1.62 V | 2.407 | 2.426 | 2.426 | us | at most 2.5 | whole circuit |
| Path imbalance at 400 MHz after calibration | 0.01692 | 0.06306 | 0.1376 | dB | at most 1 | whole circuit |
| Path imbalance after calibration, mismatch samples | 0.02237 | 0.1591 | 0.3734 | dB | at most 1 | whole circuit |
| Path imbalance after calibration, tone at 135 degrees | 0.06249 | 0.06249 | 0.06249 | dB | at most 1 (tt) | whole circuit |
| Path imbalance before calibration (code 16) | 0.007642 | 0.2778 | 0.7394 | dB | printed | whole circuit |
| Trim code found | 7 | 14 | 20 |  | printed | whole circuit |
| Trim code, codes left to either end | 7 | 14 | 14 |  | at least 3 | whole circuit |
| Trim code, codes left to either end, mismatch samples | 9 | 11.88 | 15 |  | at least 3 | whole circuit |
| Offset-trim code found | 31 | 31 | 31 |  | printed | whole circuit |
| Offset-trim code, codes left to either end | 31 | 31 | 31 |  | at least 1 | whole circuit |
| Offset-trim code, codes left to either end, mismatch samples | 23 | 27.88 | 31 |  | at least 1 | whole circuit |
| Balance code at 400 MHz by .ac, codes left to either end | 7 | 14 | 14 |  | at least 3 | extracted core |
| Code steps where the path ratio turns up within 0.6 dB of balance | 0 | 0 | 0 |  | at most 0 | extracted core |
| Controller bench, failed checks | 0 | 0 | 0 |  | at most 0 | controller RTL |
| Controller reset test, unknown outputs | 0 | 0 | 0 |  | at most 0 | controller RTL |
| Controller around the model, runs ending more than one code off | 2 | 2 | 2 |  | at most 0 | controller RTL |
| Controller layout, routing DRC and antenna violations | 0 | 0 | 0 |  | at most 0 | controller layout |
| Controller setup slack, slow corner | 4.207 | 4.207 | 4.207 | ns | at least 0 | controller layout |
| Controller hold slack, slow corner | 0.2268 | 0.2268 | 0.2268 | ns | at least 0 | controller layout |
| Controller setup slack, fast corner | 4.743 | 4.743 | 4.743 | ns | at least 0 | controller layout |
| Controller hold slack, fast corner | 0.1503 | 0.1503 | 0.1503 | ns | at least 0 | controller layout |
| Controller from random flop states, failed checks | 0 | 0 | 0 |  | at most 0 | controller RTL |
| IIP3 of a two-tone transistor run against the model, ss_hot | 0.856 | no tt value | 0.856 | dB | at most 2 (ss_hot) | transistors and model |
| Power-on reset release, 1 us supply ramp | 1.303 | 1.342 | 1.402 | V | at least 1.1, at most 1.5 | power-on reset cell |
| Power-on reset release, 1 ms supply ramp | 1.209 | 1.26 | 1.331 | V | at least 1.1, at most 1.5 | power-on reset cell |
| Power-on reset held below the release, 1 us ramp (por_n/vdd) | 0.0004735 | 0.004449 | 0.03361 |  | at most 0.2 | power-on reset cell |
| Power-on reset held below the release, 1 ms ramp (por_n/vdd) | 7.157e-07 | 8.591e-07 | 5.499e-06 |  | at most 0.2 | power-on reset cell |
| Power-on reset hysteresis | 0.09658 | 0.09792 | 0.1033 | V | at least 0.03 | power-on reset cell |
| Power-on reset supply current | 1.965 | 2.36 | 2.368 | uA | at most 5 | power-on reset cell |

<!-- End of the generated results table -->

### With the wiring counted

The sign-off simulates the core's C-only extraction. The RC check (`signoff/lna_core_rc.toml`)
simulates the core extracted with its wiring resistance, which also holds each finger's
gate resistance, with the other cells on their schematics. Its figures are taken at the
code that balances the two paths at 400 MHz by .ac, not at the code that a calibration
finds. The same CI run gave:

| Parameter | tt | ss_cold | ss_hot | ff_cold | Unit | Limit |
|---|---|---|---|---|---|---|
| Balance code, C-only / RC | 14 / 18 | 7 / 14 | 18 / 24 | 14 / 14 | | |
| Voltage gain, least over 0.4-2.45 GHz, RC | 15.53 | 15.66 | 14.05 | 16.74 | dB | at least 12 |
| Noise figure at 2.45 GHz, C-only / RC | 3.72 / 3.85 | 3.26 / 3.37 | 4.71 / 4.90 | 2.94 / 3.04 | dB | at most 5 |
| Noise figure at 0.4 GHz, C-only / RC | 3.75 / 3.85 | 3.26 / 3.33 | 4.63 / 4.77 | 3.13 / 3.19 | dB | at most 5 |
| S11, greatest over the band and all 32 codes, RC | -9.42 | -9.39 | -9.11 | -9.61 | dB | at most -8 |
| Wire resistors' share of F - 1 at 2.45 GHz, RC | 0.092 | 0.095 | 0.078 | 0.106 | | |
| Least gain lost to the wiring | 0.53 | 0.72 | 0.55 | 0.43 | dB | |

The C-only figures in this table include an estimate of each gate's resistance, so they
differ slightly from the rows above. Expect the part to behave as the RC column: the
wiring weakens the CS path by 0.4 to 0.7 dB, which the calibration makes up with a code 4 to
7 steps higher, at about the same supply power.

## Curves

![Gain, noise figure and S11 against frequency at each corner](curves.png)

Gain and noise figure after calibration, and S11 (the greatest of trim codes 0, 16 and
31 at each frequency), against frequency at the four corners, on the extracted core.
`curves.png` is drawn by `doc/plot_curves.py` from the `make curves` run started at
commit f0a09b0 (its uncommitted changes were documents only), and the long-run record of `make curves` lists that run's figures. The
Touchstone file `hydrant_lna_tt_code16.s2p` holds S11 and S21 at tt and code 16, as the
s11 testbench's post script wrote it in the same run; its comment lines define S21.

![Calibration transient at tt](cal.png)

The calibration at tt on the whole circuit: the offset-trim and trim codes, the held
difference v(holdp) - v(holdn) with its value at each comparator strobe, and `en` and
`done`, against time from the rise of `en`. `cal.png` is drawn by `doc/plot_cal.py` from
the tt run folder of the cal testbench in the CI run at commit fed9f8a.

![IIP3 of the model against trim code and input level](iip3.png)

IIP3 of the Verilog-A model at each corner against the trim code at -30 dBm a tone (the dot
marks the model's own balance code), and the output fundamental and third-order product
against the input level at that code. The model's paths are cubic fits, so the level sweep
stops at -15 dBm, short of compression. `iip3.png` is drawn by `doc/plot_iip3.py` from the
`make model-sweep` run recorded in `doc/runs/model_sweep.md`. IIP3 barely moves with the
code (at most 1.6 dB over the whole DAC, at tt): the third-order products come
mostly from each path's own output side and the CS device, not from the input node, whose
part the balance cancels.

![Layout of lna_core](lna_core_layout.png)

The drawn core (`lna_core`, about 92 x 86 um). `lna_core_layout.png` is drawn by
`doc/plot_layout.py` (run with `$PYTHON_EXE`, which has KLayout's module) from the GDS
that `make layout` writes, at commit f0a09b0.

## Special cases

- The trim code found depends on the phase of the test tone against `clk`, because the
  comparator strobes at one phase of a small 400 MHz ripple that the two detectors leave
  on their held difference (0.14 mV p-p at tt, 0.18 mV at ss_hot). Over eight phases, 0
  to 315 degrees, the code stayed at 14 at tt and moved between 18 and 20 at ss_hot, with
  0.042 to 0.138 dB of imbalance left (`make phases` at commit fecd492).
- Over mismatch (`make mismatch` at commit fecd492: 24 fixed-seed samples at tt, 8 at
  ss_cold, 16 at ss_hot) the imbalance after calibration stays within 1.0 dB: at most
  0.530 dB at tt, 0.890 dB at ss_cold and 0.474 dB at ss_hot, with signed means of
  -0.084, -0.245 and -0.105 dB (outp below outn). The calibrated part ends worse than the
  untrimmed one by more than one code step in 6 of 24, 2 of 8 and 9 of 16 samples. In two
  samples at ss_cold and two at ss_hot the code ends at 31, the end of the DAC: at ss_cold
  the offset zeroing went wrong there on a held difference that still drifted, and at
  ss_hot the detectors' residual error spans more codes than the DAC has to spare. Plan a
  link budget at ss_cold and ss_hot for up to 0.9 dB of path imbalance.
- At ss_hot, with the wiring counted, the noise figure is 4.90 dB at 2.45 GHz and 4.77 dB
  at 0.4 GHz, so a link budget at the slow, hot, low-supply corner keeps only 0.1 to 0.2 dB
  of the 5 dB limit.
- At the crossings of the ranges (slow and cold; fast and hot at 1.62 V; slow transistors
  with low R and C, fast with high), S11 was at most -9.02 dB and the imbalance after
  calibration at most 0.12 dB on the C-only core; with the wiring counted the noise figure
  reached 4.43 dB at 2.45 GHz (fast and hot at 1.62 V) and the balance code 27 (slow with
  low R and C) (`make crossings`, started at commit 7cae14d, on the design before the
  six-bit offset trim; not rerun on this one).
