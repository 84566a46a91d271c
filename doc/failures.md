# Design failures met, with cause and fix

One short note each, in the order met. Where a note gives a figure, it names the run.

## Amplifier and bias

- **A sizing run read the CS gate as 40 times the input.** Cause: in the ngspice control
  language `v(g)` took the vector `g` (the gain just computed with `let g = ...`), not
  the node g; `gt` is an operator, too. Fix: no vector named like a node or an operator
  in any deck.
- **Cin came out 3.6 pF, not 21.8 pF, in a hand-written sizing deck.** Cause: the kit's
  MIM model takes `MF` for its own arithmetic but only `m` multiplies the device; the
  xschem symbol writes both, the hand-written line had `MF` alone. S11 at 0.4 GHz was
  -2.6 dB. Fix: capacitors come from the xschem symbol; this slip is the planted fault
  `tests/faults/cin_multiplier.patch`.
- **pfet_01v8 W=4 L=2 (nf=4 or nf=2) stops ngspice** ("Vsat at current temperature is not
  positive", model bin 20), and at L=1-2 the current per 1 um finger differs by 13% between
  devices of total W 1-2 um and 8 um or more (ss, Vsg 1.2 V). Cause: the kit's model bins
  follow the total width. Fix: every PMOS mirror unit is one W=1 L=1 device, and a bit of
  the trim DAC is an xschem instance array of units (`MB4[15:0]`), so all units sit in one
  bin and each has its own mismatch.
- **The first CS bias put outn at 0.44 V** (160 CS units, 9.2 mA at code 16, tt): the CS
  cascode went into triode. Cause: the replica-to-CS ratio gives ~14% more current than
  the unit count (the single-finger replica sits in another bin than the 160-finger CS),
  and 5 load units made R_CS 147 ohm. Fix: R_CS of 6 units (N = 3), the PMOS unit cut to
  10/14 uA and the DAC floor to 34 units: ~7 mA at code 16, outn ~0.95 V at tt.
- **The CG had 10 mV of Vds - Vdsat at ss_cold** (s11 bench, schematic, first bias).
  Cause: the CG cascode gate sat at vdd - 0.2 V; at 1.62 V and -20 C the cascode's Vgs
  took the rest. Fix: vdd - 0.1 V (5 kohm x 20 uA); 112 mV at ss_cold after.

- **The CS ran out of gain at the top of the DAC** (first circuit, ss_hot): its cascode gate
  was an lvt diode plus 20 uA through a 13 kohm poly resistor, so the CS Vds fell as the
  code rose (64 mV of headroom at code 31) and the gain peaked near code 24; the two outputs
  never became equal and the search ended at 31. The resistor corner alone moved the balance
  by 0.79 dB at code 16. Fix: a CS cascode of 240 units (lower Vgs) and its gate raised
  (RCASS L=16.2 at 23 uA); the balance is now monotonic to code 31 at every corner.
- **A denser PMOS unit starved the CG replica**: 5.7 uA in W=1 L=1 put pb at 0.22 V at
  ss_cold, the CG replica's source device went into triode and I_CG fell 12%. Fix: W=2 units
  at 2.86 uA.
- **Balancing at mid-DAC raised NF at ss_hot to 5.05 dB** (an intermediate sizing with the
  balance at 5.6 mA). Fix: R_CS of 7 units with a 6-unit CS replica, so the balance sits at
  about 7.5 mA.
- **Sizing decks were 16-20% off the benches**: a hand-run deck without the `.spiceinit` that
  signoff writes (`ngbehavior=hsa`) gave another DAC current and a balance code 9 codes off.
  Fix: sizing decks run with that start-up file.
- **The bias overshot at enable and the first zero strobe was taken on a moving bias**
  (cal bench at tt, five-bit design at 3ba566d): the supply current peaked at 18.5 mA
  about 150 ns after en against 10.1 mA settled, outn fell to 0.27 V (CS in triode), and
  the held difference still moved by 0.2-0.4 mV at the first strobe. Cause: the PMOS mirror
  gate pb carried about 4 pF of unit gates driven by 40 uA, and the CS cascode bias vcascs
  (2.7 pF) was charged by 28.6 uA, so vcascs lagged the CS replica and the CS reference
  rose. Fix: 8 reference units into a 28-unit diode (80 uA, the same current density), a
  CS cascode bias of 30 units with its resistor a third as long, and two start-up followers
  on vbcg and vcascs that switch off at their settled level. On the bias block bench
  (startup.sp, code 16) the peak at tt fell from 19.1 to 11.9 mA against 11.4 mA settled,
  and the current is within 1% 200-233 ns after en at the four corners, against 212-345 ns
  before; the operating point did not change in its first six digits, and the bias draws
  95 uA more at tt.

## Benches

- **The headroom block bench lost a port when the offset trim moved into the detectors**
  (lna_analog took five os pins, benches/blocks/headroom.sp still gave four), so it could
  not run after 1fcdaf9. Fix: the fifth pin; the bench runs again at every corner and
  crossing.
- **The source resistor is not at 290 K with `temp=16.85` in ngspice 45**: it makes the
  noise of 290 K plus tnom in C (317 K at tnom 27 C), overstating F by ~0.09. Fix: the rf
  bench makes the source resistor noiseless (`noisy=0`) and adds 4kT0Rs at 290 K exactly,
  F = 1 + inoise^2/(4 k T0 Rs).
- **`alterparam` with several parameters on one line changes nothing, silently**, and
  `alter V dc = $&var` did not take effect either. Fix: `alter V dc = vector` with a
  vector of the current plot, one source a line.
- **`save` in `.control` limits every later analysis**: the rf bench's `.op` and `.noise`
  after the transient found no vectors. Fix: `save all` before them.
- **`wrdata s11_c$code.txt` failed**: ngspice reads `$code.txt` as the variable `code.txt`.
  Fix: file names without an extension (`s11_c$code`).

- **A fixed `setplot noise1` picked the wrong plot**: ngspice numbers its plots across
  analyses. Fix: the per-device noise runs are one-point `.noise` analyses (no integrated
  plot), and the reader checks the plot's name and frequency.
- **`let x = a > b` in the control language redirects output to a file.** Fix: `gt`.
- **The noise budget left out the corner's temperature**: at 85 C every circuit source is
  1.23 times noisier. Fix: the budget scales by T/T0.
- **Block benches run in plain ngspice doubled every poly resistor's capacitance.** The
  kit's xschem symbol writes `m=1` on each res_high_po instance, which overrides the kit
  model's own m=0.5 unless ngspice runs with `ngbehavior=hsa`, as signoff does. Fix:
  `make blocks` runs ngspice with `-D ngbehavior=hsa`.
- **A changed pin order in a symbol left the old netlist in place**: the netlist rule
  depended on the schematic alone, so the detector's netlist kept the old pin list while
  its instances used the new one. Fix: the rule depends on the symbol too.
- **A Schmitt output stage gave the power-on reset a hysteresis that followed the slope of
  its input**: 0.08-0.11 V over the corners, and it slowed the release on a 1 us ramp.
  Fix: the hysteresis comes from the divider (a switch shorts two of its 28 like units
  once released), about 0.1 V at every corner (por bench: 0.097-0.103 V).

## Controller and flow

- **The Verilator model started outside reset**: Verilator starts every flop at 0 and sees
  no en edge at time 0, so until the first clock edge the code was 00000 and the clamp and
  reset open. Fix: the output flops store their difference from the reset value, so
  all-zero is the reset state.
- **A comment beginning with the tool's name broke the Verilator build** (read as a
  pragma). Fix: reworded.
- **The cosim build could fail unseen**: ngspice exits 0 when Verilator fails inside
  `vlnggen`. Fix: the make rule checks that the library exists.
- **The flow's derate stopped synthesis** (STA-0110, one of -early and -late a command).
  Fix: four `set_timing_derate` commands.
- **en was unconstrained** in the flow (an asynchronous input with a max-delay limit
  only). Fix: an input delay naming the clock, a 5 ns limit, a false path for hold.
- **The fast Liberty corner was first chosen by gate speed** (ff_100C_1v95); the cold view
  leaves less hold slack. Fix: ff_n40C_1v95, nearest the product's cold fast corner.
- **Hold on `cmp` was -0.78 ns after the clock tree** in the flow's own report: input
  budgets counted from an ideal clock. Fix: the SDC is read again once the tree is built,
  then repaired.
- **A power-on hold that counted up started a hold in every simulation.** Verilator and
  Icarus start the counter at 0, which was "hold just begun", so every bench waited 16
  cycles more and a part whose flops power up at 0 looked the same as one just reset. Fix:
  the hold loads 16 on por_n low and counts down, so all zeros is the hold over.
- **Verilator did not clear the flops while por_n was low from time zero**: an
  asynchronous clear written as `negedge por_n` needs an edge, and a signal that starts
  low has none, so the random flop states of `--x-initial unique` survived the reset.
  Fix: the random-start case builds with `--x-initial-edge`, which gives the edges at
  time zero. That option also gives the clock a rising edge at time zero, so a mutant that
  clears the synchroniser on the clock instead of asynchronously is not caught by the
  case (design review C4-5).
- **The controller's ports changed ahead of the circuit** (commit 59ea434: the six-bit,
  power-on-reset controller with the five-bit detectors): d_cosim warned of mismatched
  input and output counts, and every cal, rf and model row came back without a value,
  so CI failed. Fix: the controller, the circuit and every bench's pin list change in one
  commit.
- **Calibration took 3.06-3.08 us from en on a ramping supply** (limit 2.5 us). The whole
  circuit with the supply ramped from 0 in 1 us, `clk` running and `en` raised as the
  supply passed 1.62 V (`signoff sim ... cal --at vdd_ramp=1u --at t_run=3.9e-6` at the
  four corners, the design of c481b6c with the ramp bench of f892ab9): `done` came 3.076
  us after `en` at tt, ss_cold and ss_hot and 3.057 us at ff_cold. Cause: the 16-cycle
  power-on hold ran from por_n's release whatever `en` did, so an `en` raised 3 cycles
  after the release waited out the other 13. The cal bench held its supply from time zero,
  where the Verilated flops start with the hold over, so no bench had shown it. Fix: a
  flop clocked by por_n's rise arms the hold only where `en` is high then, and `en` low
  disarms it; the same runs then gave 2.407-2.426 us (row cal_time_ramp).
- **slang refused a hold counter with two asynchronous loads** (16 on por_n low, 0 on `en`
  low: "multiple asynchronous loads unsupported"). Fix: the separate arming flop above,
  each flop with one asynchronous control.
- **The flow's timing report stopped on an unclocked pin**, the arming flop's clock
  (check_setup). Fix: a clock of its own on por_n, asynchronous to clk. Defined from the
  start, it got a clock tree whose dummy load had no net, and the flow's final report
  hung on it (GUI-0111, no progress in 15 minutes). Fix: the clock is defined once clk's
  tree is built.

## Measurement code

- **The CS gate-resistance term of the noise budget was first written with a factor T^2**
  (T = v_x/EMF). Cause: the gate draws no current, so the resistor's noise reaches the
  gate directly. Fix: rg (gm_CS R_CS)^2/(Rs G^2); an ideal-element ngspice case agrees to
  1e-5 (`tests/cases/nc_ideal.cir`).

## Detector and comparator

- **A peak detector held to the architecture's droop bound (bleed/C_h <= 0.1 mV/ns) never
  settles in one 50 ns track cycle**: its settling time C nVt/I is ~360 ns, so the hold
  still crept at the strobe and the window edges gave tone-phase errors of +-1.0-1.4 mV
  against ~3 mV per dB (block bench, tt). Fix: a detector that reaches equilibrium
  (~6.5 uA bleed on ~1.2 pF, ~5 mV/ns) and a two-stage RC ripple filter to `hold`;
  +-0.1 mV at tt, +-0.4 mV at ss 85 C (`benches/blocks/pkdet_tb.sp`). The bleed bound of
  the first plan was wrong, and the plan now asks for a few mV/ns (design review, R2-3).
- **Clamp release was read as signal**: opening the clamp froze the instantaneous tone on
  Cc_d (opposite sign on the two detectors) plus 100-300 mV of clamp channel charge on the
  gate. Fix: the follower is taken off the hold and the bleed stopped for an RC-timed
  8-13 ns while the gate recovers, the clamp gate delayed ~0.5 ns, R_B lowered to 15 kohm.
- **A blanking pulse timed by a W=0.42 mirror mismatched by ~1 ns** between the two
  detectors, ~2 mV of error. Fix: a poly-resistor and MIM RC delay with a long-device
  threshold inverter.
- **A W=1 track switch dropped ~50 mV** at the follower's peak current pulses and the held
  difference collapsed. Fix: W=8.
- **The follower's source floated while off the hold**, peak-detected the gate transient and
  dumped ~2 mV (p - n) on reconnect. Fix: it is parked on the replica level.
- **An NMOS-input comparator can't work at the 0.40-0.66 V held level** (ss, 1.62 V, -20 C).
  Fix: a PMOS input pair, W=96 L=1 (0.6 mV sigma per device by the kit's pfet figure).

- **The bleed mirror hung on iref and was switched with every trial**, kicking the
  reference: the supply current swung 6.8-7.8 mA inside each trial, outn read 92-95 mV
  against 96.8 mV at rest, and the search ran to code 31 (tt, whole circuit). Fix: the bleed
  stays on through the whole calibration; the current holds at 7.20-7.22 mA.
- **The zeroing search leaves a one-sided residue** of up to one step (the largest accepted
  code is kept), half a step on average. Fix: half a trim step on the outp detector while
  the gates are released.
- **A trim resistor in the hold path turned the comparator's kickback into a code-dependent
  offset** of tens of mV. Fix: the offset trim moved to the detectors' gate bias.
- **A capacitive offset trim in the StrongARM changed its strength about 2 times between tt
  and ss, -20 C**, and a trim current from a long device off iref tracked the process
  corner (1.6-1.8 times). Fix: each trim unit is 1/80 of a copy of iref's own diode, fed
  into a local 80-unit diode, so the step follows the resistor corner alone.
- **An lvt comparator pair raised the offset about four times** (about 4 mV sigma). Not kept.
- **A larger follower cut the gate swing and more bleed flattened the held slope** (2.9 to
  1.9 mV/dB). Fix: bleed back to about 6 uA and the clamp halved: 2.6 mV/dB at tt.
- **A six-bit offset trim (attempt, kept on branch ostrim at 042f285 and 21cb97e, not in
  this release).** A sixth bit of half a unit (W=0.42 L=4) below the five unit bits, the
  centring step a quarter unit (L=8), six zeroing decisions, done 2.426 us after en. At
  tt and ss 85 C the block bench pkdet_tb gives an LSB of 0.39 and 0.31 mV, 0.17 dB at
  both, and the cal bench (--samples 0) ends at codes 17, 11, 26 and 18 (tt, ss_cold,
  ss_hot, ff_cold) with at most 0.074 dB of imbalance; over eight tone phases at tt the code
  spans 16 to 18 (make phases on the branch), against 15 to 19 with five bits. Two faults
  keep it out of the release. The larger bits weigh less than their unit counts (the
  16-unit bit gives 15.4 units at tt), because each bit's single W=0.42 switch works as a
  follower and its units lose current to the lower drain voltage: the step from code 31 to
  32, where the nominal zeroing lands at every corner, is 0.10 mV at tt and 0.02 mV at ss
  85 C. And the half and quarter units do not scale with length over the corners (0.54 and
  0.28 of a unit at tt, 0.65 and 0.37 at ss -20 C in an operating-point run), so the
  centring step comes out one-sided again at ss_cold. The mismatch runs and the rf and model
  benches were not run on the branch. Next: switches sized to each bit's current, the half
  and quarter steps taken from taps of the trim resistor, and the first zero strobe
  repeated after the bias settles (one spare cycle is left before 2.5 us).
- **A 160-unit local diode left the six-bit offset trim short of range at ss_hot**
  (about 3.5 sigma of the pair's offset there, by the unit current and the held slope).
  Fix: 135 units, so the LSB is a larger share; pkdet_tb gives a range of +-14.1, +-13.8,
  +-11.2 and +-17.3 mV at tt, ss_cold, ss_hot and ff_cold, and a step of 0.45, 0.45,
  0.36 and 0.56 mV (0.17, 0.12, 0.25 and 0.13 dB).
- **Larger trim units lag**: with units longer or wider than W=1 L=4 (200 unit gates with
  the diode) the mirror gate no longer charges from det_en before the second zero strobe
  at ss -20 C. Kept W=1 L=4; the mismatch of one unit (about 4.4% sigma) makes the step
  from code 31 to 32 0.88 LSB at tt with a sigma of 0.295 LSB (pkdet_tb, eight tt_mm
  seeds), 0.32 dB at 3 sigma at tt and about 0.46 dB at ss_hot, scaled.
- **The detectors' mirror switches, at the sources, kick iref by about 160 mV when
  det_en rises**, and the reference takes 130-160 ns to recover (bias block bench). Not
  fixed: it settles inside the start phase, before the first zero strobe.
- **The comparator strobed at one phase of a 400 MHz ripple, so the search erred the same
  way on most parts** (make mismatch at 2336bad: outp ended below outn in 17 of 24 samples
  at tt and 11 of 16 at ss_hot; signed mean -0.08 and -0.15 dB; four ss_hot samples ran to
  code 31). Cause: the two detectors charge at opposite tone peaks, so the difference of
  the holds carries the tone (0.45 mV p-p at tt, 0.55 mV at ss 85 C, pkdet_tb), and the
  strobe, coherent with the tone, takes it at one phase: up to 0.19 dB at ss_hot, where the
  held slope is 1.44 mV/dB. The waveforms at the strobes showed it: the held difference
  read at the strobe edge differed from the one the comparator acted on by the ripple.
  Fix: the first filter capacitor from 200 to 800 fF (0.14 and 0.18 mV p-p); the cal bench
  at ss_hot ends at code 20 with 0.138 dB, against 22 with 0.227 dB. Filter resistors
  three and two times longer cut the ripple as much but left the no-signal hold drifting
  after each strobe's kickback, and the zeroing bits lost 0.1-0.2 LSB of weight.
- **The larger filter capacitor slowed the zeroing trials, and the mismatch tails grew**
  (make mismatch at fecd492 against 2336bad, same seeds: at tt the worst imbalance rose
  from 0.313 to 0.530 dB, in samples 9 and 14, whose offset-trim codes came out two steps
  lower). Cause: a zeroing trial has one clock cycle (50 ns) before its strobe, and with
  800 fF in the filter the held difference was still 0.3-0.4 mV short of its settled value
  there (sample 9: -1.78 mV read at code 36 against -1.39 mV before), so a decision near
  the comparator's threshold went the wrong way and the SAR could not recover. The block
  bench measures the trim at static codes and did not see it. Not fixed in this release:
  the nominal corners and the tone phase gain from the smaller ripple, while the tails do
  not; a capacitor between the two, or a ripple filter that is bypassed while the gates are
  clamped, is the next step.
- **With every trim unit an instance of its own, the whole circuit ran twice as slow**
  (about 600 devices in the two detectors; the cal bench at tt took 15 minutes against 8.5
  after). Fix: each bit's units and switches, and the local diode, are one instance each
  with the kit's `mult`, which multiplies the device and scales its mismatch as the sum of
  that many units; the drawn cell keeps one device a unit. The cal bench at tt gave the
  same figures to the last printed digit (signoff sim at 2336bad against 66af931).

## RF path with its wiring

- **The first gate-resistance estimate counted the gate twice.** It added Rsh W/(3 n^2 L)
  in series with each finger on the RC netlist, taking Magic's extraction to stop at the
  gate edge. It does not: each finger's gate node sits at the middle of its channel, behind
  the poly contact and the poly up to there (548 ohm for a 2 um finger fed from one end).
  Fix: the RC netlist keeps its own gate resistance and the bench checks it, finger by
  finger, against the drawn estimate; only a C-only netlist gets the estimate added.
- **The CS ran into triode at the top codes at ss_hot**: on the C-only netlist
  |outp|/|outn| flattened (+0.08 dB at code 24, -0.04 dB at 31) with the CS drain at
  0.29-0.36 V, so the wiring's degeneration left no balance in the DAC. Fix: the CS
  cascode gate 0.09 V higher (10 PMOS units into its bias), CS Vds 0.42-0.49 V at balance.
- **The higher cascode gate turned the ratio back up at ss_cold** (cascode Vds gone at the
  top codes: -0.85 dB at code 20 back to +0.94 dB at 31, with the 62-unit DAC floor and a
  5-unit replica), so a search that erred by a few tenths of a dB could run to code 31
  (review W3). Fix: a 7-unit replica and an 88-unit DAC floor, so the top current stays
  near the onset: the RC netlist is monotonic at every corner, and the C-only one turns
  up from code 26 at ss_cold, 0.71 dB below balance, outside the calibration's error budget.
- **Spending the power margin on R_CS cost the power limit on the real part.** Cc 14.4 pF
  with R_CS 9 units gave NF 4.48 dB at ss_hot on the C-only netlist for 19.4 mW at tt,
  21.0 mW on the RC one, and put R_B (Cc + Cgg) at 82 ns against the 25 ns bias budget
  (review W1, W2). Fix: Cc 7.2 pF with R_B halved (22 ns) and R_CS 8 units: 17.3 mW.
- **Pole matching with C_eq was not the best point for NF**: at R_CS 8 units the matching
  value (18 um) left more CG residual at 2.45 GHz; a sweep from 6 to 18 um (design bench,
  C-only) gave NF at ss_hot flat within 0.02 dB from 6 to 12 um and 0.1 dB worse at 18 um,
  with more gain the smaller C_eq. Fix: 9 um, the outn pole above the outp pole on purpose.
- **The stacked MIMs had met4 on both nets.** CIN2 and the new CC2 were entered with X on
  their top plate, but the shared met4 is CIN1's and CC1's top plate and CIN2's and CC2's
  bottom plate (review W6). Fix: CIN2 and CC2 turned over, X on met4, rfin and gcs on met3
  and met5.

## Layout

- **LVS split the cascode nodes by row**: each row's track joined only its own main and
  cascode device. Fix: dcg and dcs trunks between the arrays.
- **Magic LU.2, 492 errors**: N diffusion more than 15 um from a P tap with the guard ring
  alone. Fix: P-tap columns beside the dummy columns.
- **mcon.2 at the guard ring's corners**: the kit's guard ring at 100% via coverage overlaps
  there. Fix: 90%.
- **A stale GDS after a script error**: Magic left the old GDS when the Tcl script failed.
  Fix: make layout deletes it first and prints the script's error.
- **The extracted core ran transients 1.7 times slower than the schematic** (one device a
  row, plus 184 shorted dummies). Fix: a flat C-only extraction whose fingers are merged
  into one device per schematic transistor (layout/merge_devices.py); 0.9 times the
  schematic's time on a 400 ns slice of the cal deck.
- **Magic counted some junction areas twice** in a hierarchical extraction, and
  `ext2spice merge` multiplies one finger's areas. Fix: extract a flattened copy and sum
  the areas in the merge script.

- **The RC extraction lost 1.6-1.9 dB of gain and took the balance out of the DAC.** Extracted
  with its wiring, the first drawn core had 3.3 ohm from vss to the CS sources, 4.1 ohm from
  gcs to the CS gates and 5.3 ohm from x to the CG sources; the CS source resistance alone
  degenerated the CS by about 20%. At tt |outp|/|outn| at 400 MHz stayed at +1.15 dB at
  code 31 (rfcheck at acd2afc). Fix: the core redrawn for low resistance (gates contacted at
  both ends, source straps on metal3 to metal4 trunks, bias decaps in the core): 0.72, 2.33
  and 2.2 ohm, and the DAC re-centred for the RC balance codes. What is left (0.43-0.72 dB
  against the C-only netlist) is mostly Magic's contact resistance and stays listed.
- **Output metal cost more than it saved**: full-height metal on the cascode drains cut the
  outp resistance to nothing but added enough capacitance to lose 0.2 dB of C-only gain,
  against 0.01 dB that the resistance cost. Fix: half-height metal and plain tracks there.

## Whole circuit

- **The trim search ended at code 31 at ss_hot and in one of eight mismatch samples at tt**
  (run R1 of the design review: codes 12-31 over the corners, 13-31 over the samples). Causes:
  the CS ran out of gain at the top of the DAC (see Amplifier and bias), V_X and the Cc
  coupling follow the resistor and capacitor corners, and the single-unit replicas'
  mismatch spread the code. Fix: the CS cascode change, replicas of 6 (CS) and 8 (CG)
  units, and the DAC re-centred; the code found is now 13-25 over the corners and
  crossings (the amplifier's own balance code).
- **At ss_hot the calibration leaves about 0.2 dB that the .ac balance does not**: the cal
  bench ends at code 22 with 0.227 dB, outp below outn, where the .ac balance code of the
  same core netlist is 18 (signoff sim --samples 0 on the six-bit design; rfcheck). The
  detectors' loading moves the path ratio by 0.012 dB only (an .ac run with and without
  them). Not found; the suspect is the detectors reading the peak of a waveform whose
  harmonics differ between the paths at the hot corner, where outn swings closest to its
  headroom.

## Verilog-A model

- **The model's calibration view lacked the outp detector's half trim step.** With the
  zeroing residue left one-sided (0 to +0.8 mV), the controller around the model ended two
  or three codes above the model's balance code in 85 of 900 cases inside the offset trim's
  range (make model-cal at 64a3009). Fix: the comparator takes os_release (0.5) trim steps
  off the outp side while the gates are released, as the product does.
- **One offset-trim step is worth two to three trim-DAC steps, so the controller around the
  model misses its balance code by two steps in 52 of 900 cases inside the trim's range**
  (make model-cal at 033c050; 66 more beyond the range, where the trim cannot zero the
  offset). Cause: at the -25 dBm tone the model's held difference moves 0.45 mV a code at
  code 0, 0.30 mV at code 16 and 0.23 mV at code 31, against a 0.8 mV trim step. The
  centred residue (-0.4 to +0.4 mV) is worth up to 1.7 codes, and the trim search, which
  keeps the largest code that the comparator accepts, ends up to one code below the
  crossing.
  Every miss inside the range has a residue of -0.25 or -0.35 mV and ends two codes low.
  Not fixed: an offset-trim step no larger than one code's held difference (about 0.25 mV)
  is the fix that the model points to. The same cause stands behind the calibration
  accuracy and tone-phase items of the pending list.
- **The first planted faults meant to move a model figure were not caught.** Six designer's
  slips were tried on copies at the four corners (model bench at 7b40288 and 061faa4): trim
  DAC bits 2 and 4 swapped, bit 0 and bit 4 arrays swapped, bit 4's switch driven by the
  wrong polarity, the CS cascode gate on the CG cascode bias or on the CS gate bias, and the
  cascode-gate decoupling capacitor CCASS or CBCG left out. Each moved the model's
  parameters and balance code, but the model followed the transistors within 0.16 to 0.50 dB
  at 2.45 GHz, and IIP3 stayed at -2.9 dBm or above against the -10 dBm limit. Cause: the
  model is characterised from the very circuit under the fault, so only a slip outside its
  equations shows, and IIP3 has about 12 dB of margin. Fix: the planted fault is RCASS
  entered 6.2 um long for 16.2 um, which puts the CS device at the edge of triode, where its
  gain and pole depend on the code; model_gain reads 0.76 dB at ss_hot.
- **The dropped-digit fault stopped moving the model once the cascode gate rose.** With the
  CS cascode bias 0.09 V higher, RCASS at 6.2 um left the CS at 0.13-0.2 V of Vds and the
  model followed it within 0.27 dB at ss_hot and 0.08 dB at tt (model bench on a patched
  copy at 545e49b). Fix: the planted slip is now a misplaced decimal point, 1.62 um for
  16.2 um, which the model misses by 0.35-0.73 dB at three of four corners (same copy run).
- **The model's IIP3 was 4.7 dB off the two-tone transistor run at tt** (9.50 against 4.83
  dBm at code 14). Cause: the cubic terms came from single-tone runs read 10 ns after the
  tone started, at the default reltol, while the bias still moved; at ss_hot a 0.1% error
  in that gain change moves IIP3 by about 0.8 dB. Fix: the cubic runs settle 125 ns, with
  a 20 ps step, reltol 1e-4 and the KLU solver, and fit over 48 periods, as the two-tone
  bench; the model then sits 0.20 dB from the transistors at tt (5.03 against 4.83 dBm,
  code 14) and 0.82 dB at ss_hot (4.71 against 3.89 dBm, code 18).
