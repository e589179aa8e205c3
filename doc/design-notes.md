# RecolBoost design notes

Each entry: what failed, its cause, its fix. Figures are ngspice 45 simulations with the SKY130 models
through `signoff sim`, named by bench and corner, and marked schematic (the cells' SPICE) or extracted (the
drawn blocks, Magic extraction with coupling capacitance); "ideal-drive" and "scratch" mark hand decks
outside the project that drove the gates from ideal sources (design exploration only). The first section
is the fifth pass (the array organisation, R16 and the array review A1-A4), the second the fourth pass
(the review of the drawn column, R16-R20), the third the third pass (the model, the sequencer's bench and
flow), the fourth the second pass (the review's R9-R15 and the drawn column); the sections after it are
the first cut, whose figures are all schematic. "CI run" is the whole `.ci/run` in a fresh clone of
commit e2130a4 in the second and third passes, of commit 6159c26 in the fourth, and the one named in the
fifth pass's CI section there.

## Fifth pass: the array organisation (R16, A1-A4)

Figures here are `signoff sim` runs made while the array's blocks were built (2026-12-24), named by bench
and corner and marked schematic or extracted, unless they name the CI run (the CI section below).

### Benches on the array

- **ngspice's m on a subcircuit of the project's own is not carried into nested subcircuits.** A first
  bench load for the other 319 columns was one instance of the column's pixel, wire and slice with
  m=319. ngspice stopped on it ("Mismatch: 0 formal but 1 actual params") wherever a nested subcircuit had
  no parameters, and where one had parameters it ran but left the nested devices unscaled (scratch decks:
  a resistor two levels down drew 0.5 mA with m=3 on the level above, not 1.5 mA). Cause: ngspice passes m
  to a nested instance as a parameter, and only multiplies the elements of the instance it is written on;
  the specification's style already says to put no m= on a project subcircuit. Fix: the other columns
  (benches/rcb_array.spice, rcb_others) are written out as kit devices with m (a kit device's subcircuit
  holds one element, which m scales), in the cells' schematic sizes, and the photodiode model takes a
  pixel count N that scales each of its elements.
- **The photodiode's count was written into its elements before its parameter line** (`Undefined parameter
  [n]`, noise bench, tt): the parameter line was not saved. Fixed; the pixel's own bench, which had lost
  its lumped row line to the same edit, has it back (rcb_rowline).
- **On the single-column bias the array bent the transfer curve.** Ramp (schematic, tt) with the array's
  other columns on the lines and today's 5 uA VBN master and 2 uA VBB branch: INL 1.36 %, the dark row's
  CDS output -9.0 mV and the top headroom 0.48 V, against 0.107 %, +1.4 mV and 0.69 V for the same
  schematic column alone. Cause: the other columns' kick on VBN and the boost gates' charge on VBB
  (review A1, A2). Fix: the array controls' bias, built for 320 slices (rcb_ctrl); with its first cut the
  same ramp gave INL 0.149 %, +1.5 mV and 0.64 V.
- **The far slice's VBB collapsed in the boost.** Settle (schematic, tt, first-cut controls with 150 pF of
  VBB decoupling and a charge kick at the controls' end): VBB at the far slice moved 863 mV, settling 310.5
  ns, boost ratio 0.72 (limit 0.6). Cause: VBB crossed the slice on 0.3 um of metal2 (~1.3 kohm over 3.2
  mm), so the far slices' boost gates took their charge through the line's resistance. Fix: each slice
  decouples its own VBB (two thin-oxide 19/8 fingers, 2.3 pF, in rcb_colsink; its droop at a BST edge
  13.3-15.0 mV, extracted sink, against 475 mV without it), the VBB line is 4 um wide, and the controls'
  decoupling and kick went.
- **The array made every channel run four times longer.** Settle (schematic, tt): 12.3 min, against ~2.7
  min for the column alone; ramp 6.4 min against 1.7 min. Cause: the first cut of the controls was ~750
  devices (456 bias units, 180 decoupling units), simulated in every array of every deck. Fix: the bias
  masters slimmed to what the lines need (VBN 40 units, VBP 64 fingers, VBB 50 units; 325 devices in all)
  and the decoupling moved into the slices.
- **With 40 VBN master units the held sample never met the stillness rule.** Settle, steps and steady
  (extracted, tt): HS still moved 0.12-0.13 mV in the 100 ns before the SHS edge, so the settle
  measurement refused every row. Cause: at 40 uA VBN came back from the other columns' kick with a ~250
  ns time constant (controls bench: 1.65-2.0 mV at +500 ns), and each 0.1 mV on VBN moves the column
  ~0.08 mV. Fix: the VBN master back at 160 units of 4/4 at 1 uA (controls bench: 14-58 uV at +500 ns,
  at most 1 uV at +1 us, tt, fs_cold, ff_hot, extracted).
- **The streak missed on the slimmed master.** Streak (extracted, tt, 40 VBN units): a dark column after
  319 columns' lit row and during their 500 mV step read 0.855 mV low (limit 0.5). Cause: the same slow
  VBN recovery. Fix: the 160-unit master (figures in the CI run).

- **The noise bench could not set FD's level.** Noise (extracted, tt): "FD reached 3.128 V, not 3.133 V,
  in 8 operating points". Cause: the RST driver's clamp of its boosted node conducts ~0.1-1 uA at the
  ~0.7 V above VDDA that FD's level takes, which the bench's 1 Gohm from the row-line source could not
  outdo. Fix: 1 Mohm, noiseless (recolboost/noisebench.py); 160.6 uV at tt (`signoff sim`, extracted).
- **The HR residual refused a settled reset sample.** Settle (extracted, tt, array): "tail ... is not a
  settling exponential: window means 1.7330712, 1.73317357, 1.73316358 V", which voided every figure of
  the bench. Cause: HR ended its settling inside the first of the three 100 ns windows and then turned
  back by 10 uV, so the windows neither decayed nor stayed within 0.1 mV of each other. Fix: a tail that
  turns back within the floor after the first window is settled (recolboost/measure.py, a test with such
  a tail and one that turns back by more in tests/test_measure.py); the same run then gave
  hr_residual_mv -0.53.
- **On the array the boost helps less.** Settle (extracted, tt): 312.4 ns with boost and 422.2 ns without,
  boost ratio 0.740 (limit 0.6); at ss_hot 390.3 and 497.2 ns; steps' worst step 320.9 ns at tt and
  400.03 ns at ss_hot (limit 400); on the single drawn column 180, 367, 0.491 and 331. Cause: the other
  319 columns, lit as the column under test, fall with it in the boost and kick VBN through their sinks'
  drain overlap (9.8-10.5 mV at the far slice, the settle bench's vbn_excursion), so the nominal sink
  finishes the slew and the tail on a lowered current. Not mended in this pass: the next attempt is each
  slice's own VBN decoupling, which shares the kick over ~700 pF instead of ~90 (signoff/pending).

### Array controls

- **Decoupling alone could not hold VBB at the boost edge.** Controls bench (first cut, tt, 150 pF of
  thin-oxide MOS capacitance on VBB): VBB fell 77 mV at a BST edge, cutting the boost current ~50 %.
  Cause: the boost finger at 2 uA is near moderate inversion (2.0 uA at VBB 0.96 V, 0.97 uA at 0.90 V,
  tt), so 30 % of the boost current is only ~25 mV of VBB; the plan had assumed 0.4 V of overdrive.
  Fix (first cut): a copy of BST lifting 3.5 pF of MIM on VBB at each edge, 12-14 mV; replaced in the
  second pass by each slice's own decoupling (the far slices' line resistance, above).
- **VBB's loss at the far slice is still over its row.** Controls bench (extracted, 160 slices' loads on
  each of two 3.2 mm edges modelled as one 320-slice line, each with the drawn sink's 2.3 pF): 34.7, 29.8
  and 39.5 mV at tt, fs_cold and ff_hot against 25 mV (at tt 19.2 mV of droop at the edge, the rest the
  array's average pull on the VBB diode, ~9.6 uA against its 100 uA, and the line). Attempts: central
  decoupling alone (77 mV), central decoupling with the charge kick (15-16 mV, but 180 more devices in
  every channel run and nothing at the far end through a 1.3 kohm line), each slice's 2.3 pF (30-40 mV).
  Open on the pending list (rcb_ctrl:spec:ctrl_vbb_loss); the channel rows that the boost serves (settle,
  boost_ratio, steady) are the judges of the boost itself.
- **Pins read in the wrong cell's coordinates.** LVS shorted every port of the slice and of the controls
  to the substrate: after `load` in batch Magic the box stays in the previous cell's coordinates and
  `findlabel` leaves it there. Fix: the box is set inside the leaf first (layout/lib.tcl, pin_box and
  leaf_label).

### Slice, row driver and pixel

- **Hold caps in one column coupled 4.9 fF** (HR-HS, sh_offset 1.17 mV, tt, extracted rcb_sh). Cause: the
  units' edges and each hold line passing the other half's units. Fix: metal4 VSS shields in every gap and
  beside each unit on its side without the tab: 0 fF and 0.05 mV.
- **Neighbouring slices coupled** (tile, extracted: HS(k) to HR(k+1) 1.05 fF, OUTS(k) to OUTR(k+1) 3.95
  fF). Cause: the output pair's side lines unshielded. Fix: VSS edge strips: 0.025 and 0.27 fF; the tile's
  crosstalk row xtalk is -0.013 mV at tt and -0.014 mV at ff_hot (signoff/rcb_slice.toml).
- **The slice's VBB droop was twice the gate charge** (26 mV, schematic, tt, first decoupling 1.8 pF).
  Cause: XON and XOFF conduct together while BST and BSTB cross, straight from VBB to VSS. Fix: both at
  L = 1 (12.9 mV schematic, 13.9 mV extracted, tt, 3 ns edges as the line drivers give at the far slice).
- **The shifter's and driver's strips at 10 um**: the shifter's fingered drains joined on metal1 crossed
  the source columns (OUT, OUTB and VDDA shorted to VSS in LVS); fix: drains joined on metal2. C_B's two
  halves' top plates joined across the second half's bottom-plate strip shorted B to D; fix: the second
  half not mirrored, the plates joined in the gap between them. Thick-oxide marker notches (hvi.2a) between
  W = 0.42 neighbours; fix: 1.1 um apart.
- **The pixel's column line first sat midway between two FDs** (x = 7.035): 0.039 fF into the next pixel's
  floating FD, ~0.55 mV at that column by hand. Fix: over the select's drain column (x = 5.125): 0.019
  fF. Coupling between neighbouring column lines, extracted tile of three pixels: 3.49 aF a pixel, 1.12 fF
  over the 3.2 mm column (Magic counts coupling to 8 um only, and the lines face each other 9.5 um apart,
  so this reads low; at 100 times it the tile's crosstalk stayed -0.013 mV).

### CI run and CPU time

- The whole `.ci/run` in a fresh clone of commit ad5e707 with an empty HOME, on this 8-core machine with
  nothing else running (2026-12-24): 6486 s, exit 2 (the fault, above); `time` gave 39190 s user and 254 s
  system CPU. pytest 219 passed; SIGNOFF PASS on nine of the ten block configurations, SIGNOFF OPEN on
  signoff/rcb_ctrl.toml (ctrl_vbb_loss) and on signoff/recolboost.toml (boost_ratio, settle_any_step at
  ss_hot, boost_end_slew, model), every fault caught but vbb_diode_wide, which signoff refused because its row, boost_ratio, fails without it; that run therefore ended SIGNOFF FAIL on recolboost.toml and exit 2, and the row recolboost:faults:vbb_diode_wide went on the pending list after it (not rerun). That is over the specification's 30-minute aim
  (ci_time on the pending list). The commits after ad5e707 change documents and the plots only.
- CPU seconds of each bench over its corners and samples, read from /proc every second during that run
  (ngspice and the command benches' children; the check tools, DRC, LVS, extraction and the flow are not
  in it): model bench 6429 (five corners, each with its block decks and a two-array transistor run),
  steps 5825, power-up 5348 (four arrays a corner), settle 4895 (two arrays), steady 3791 (three
  corners), ramp 3538, streak 3327 (two corners, two arrays), offset 3090 (30 samples), RST driver 363 in
  its own configuration and 162 in the channel's, controls bench 317, row driver 236, power 229, slice
  tile crosstalk 43, noise 38, shifter 13; faults: rst_boost_cap_small 158, vbb_diode_wide 1007.
  Each channel run simulates one column in its array: ~10-22 CPU minutes, against ~2-3 for the single
  drawn column.
- **The model bench timed out at fs_cold in the CI run of commit ec00a46** (6875 s, exit 2, no other
  row changed). Cause: at fs_cold the two-array transistor run's operating point needs ngspice's
  transient fallback (4 min), so the command takes 24.1 min alone (`signoff sim`, fs_cold, 45.7 %, as
  before) and passed signoff's 30-minute default with the CI's other runs on every core. Fix: the
  model bench may run 60 minutes (signoff/recolboost.toml).
- The whole `.ci/run` in a fresh clone of commit 3aedc2b with an empty HOME, on this 8-core machine with
  nothing else running (2026-12-24): 6279 s, exit 0; `time` gave 40718 s user and 293 s system CPU.
  pytest 219 passed; the same verdicts and figures as the run of ad5e707 (SIGNOFF OPEN on
  signoff/rcb_ctrl.toml and signoff/recolboost.toml, every unmet row on the pending list).

## Fourth pass: the review of the drawn column (R16-R20)

Figures here are `signoff sim` runs of the extracted column made while each change was built (2026-12-23
and 24), named by bench and corner, unless marked; "CI run" is the whole `.ci/run` of commit 6159c26
in a fresh clone (the CI section).

### Bench photodiode (R18)

- **A dark row stepped FD by 27-78 mV (ramp row 1: 54.6 mV at tt).** Cause: the old model's 1 fF node at
  the pinning level took ~1.7 fC from FD at each transfer, charge that an empty pinned photodiode cannot
  give. Fix: benches/rcb_ppd.spice rewritten. The well is a 12.5 fF node S; one smooth element moves
  electrons from the well to the transfer gate's source PD only while the gate is open and the well holds
  charge (x^2/(x+w) in both the drive and the well's charge, so it is exactly zero for an empty well), and
  pushes back into the well the electrons that the closing gate drives below it; PD has 0.01 fF of its own.
  The light is a current out of the well through the whole row, changed 5 ns after each TX falls.
  Figures (rcb_pixel.toml, ppd_pixel bench on the drawn pixel, extracted, tt/fs_cold/ff_hot): the well's
  charge across a dark transfer -0.00013/-0.00012/-0.00016 fC, a dark transfer's FD step 0.0006/0.0001/
  0.13 mV, spill past the full well raises FD at 0.991/0.982/0.995 times I/C_FD, full well 21.0/23.1/
  20.5 fC (1.20-1.34 times the 17.0-17.2 fC of a 500 mV step).
- **A first cut with PD always following the well (PD tied to S by the same element with the gate shut)
  failed the steps bench at tt: "not settled", HS moved 0.128 mV in the last 100 ns of a dark row's
  signal sample.** Cause: the next row's light, collected in the well while the row is sampled, swung PD
  by ~0.7 V, and the drawn pixel's PD contact couples 0.077 fF into FD (extracted column; the drift
  vanished with that one capacitor taken out of a scratch copy of the run: 0.014 mV). Two fixes: a metal1
  bar on TX's gate between the PD and FD contacts (0.054 to 0.025 fF in the pixel, 0.077 to 0.048 fF in
  the column, layout/rcb_pixel.tcl), and the model now senses TX, so that PD holds where the transfer left
  it while the well fills. In an array the photodiode has no contact and no wire, and a bench row is a
  frame's light compressed into 2 us (a 320-row frame collects the same charge in 640 us), so the
  contact's coupling of the well's swing is a bench artefact 320 times too large; PD follows the well
  again once the well passes the full-well level (-0.35 V), where the spill needs it.
- **With the full-well gate at 0 V, HR was not still before the SHR edge of a full-scale row (settle at
  ff_hot and fs_cold: the tail test failed; steps at tt: HR moved 0.63 mV).** Cause: a 500 mV row takes S
  to -0.18 V, below the gate, so PD jumped from ~1.4 V to the well's level during the reset sample. Fix:
  the gate at -0.35 V, past full scale.
- **An explicit spill element made the solver crawl** (prototype, scratch, schematic pixel: 12,000 points in
  0.5 us). The spill is the transfer gate's own barrier: as the full well takes S and PD below ~-0.35 V,
  TX, held at 0 V, conducts from FD below threshold.
- Two identical channels in one deck, different histories, the same light from row 1 on (`make
  ppd-record`, extracted, tt, commit cf1fea0): their CDS values (204.8 mV) differ by 0.022 mV in row 2
  and -0.0001 mV in row 3, against +-0.5 mV with the old model; the first cut gave 0.013 mV.
- The dark rows now (extracted, tt): after a dark row 0.31 mV, after a 500 mV row 4.60 mV (steps), after a
  280 mV row 4.53 mV (ramp). The transfer gate's feed-through cancels between its two edges; what remains
  is the gate's channel charge, of which the share that the closing gate pushes into the well comes back
  at the next transfer. After a lit row FD sat ~0.5 V lower under the open gate, the channel held more
  charge and more went into the well, so the next dark transfer returns a few mV (lag). The old
  datasheet's 39 mV pedestal was the model's 1 fF node.
- Every bench runs on it: the harness (settle, steps, ramp, offset, power, power-up, model's transistor
  run), the column's one-row bench, the records, and the noise bench's and the model's block decks
  (PD was held there by 1 fF or 1 Mohm to 1.2 V).

### RST driver over a range of row lines (R17)

- **RSTH reached 5.07 V on a 0.7 pF row line at ff 85 C, 3.6 V, high MIM, and the lift was 0.783 V on
  1.1 pF at 3.0 V, low MIM (review, extracted rstdrv bench).** Cause: the lift k VDDA moves with the row
  line (k = C_B / (C_B + C_L + parasitics)); the five corners passed only because each pairs high MIM with
  3.0 V and low MIM with 3.6 V, and no one boost capacitor holds both ends. Fix: the boost capacitor
  17.6 um square (~0.64 pF, was 15.2 um, ~0.47 pF) for the low end, and a diode-connected NMOS clamp from
  B to VDDA (W = 40, body on VSS, 16 fingers) for the high end; its 1 uA knee is 1.00-1.28 V above VDDA
  over the corners (bare device, schematic), and with B held at VDDA between pulses it carries nothing.
  MPC, which holds B at VDDA, is W = 10 (was 2) and is now driven from LB, so it turns on while D falls
  and refills the charge that the clamp took: with the old drive B fell 0.71 V under VDDA (schematic, ff
  85 C, 0.7 pF), forward-biasing MPC's and MPR's VDDA sources into B's well; now 0.19 V.
- Attempts (schematic, ff 85 C, 3.6 V, high MIM, 0.7 pF): clamp W = 20, peak 4.947 V (W = 40: 4.893 V);
  MPC W = 2, B 0.48 V under VDDA.
- Figures (rcb_rstdrv.toml, extracted, stress = the largest difference between any two of the driver's
  nodes over the run, B included; 0.7 / 1.3 pF): ff 85 C, 3.6 V, high MIM 4.902 / 4.764 V, lift 0.969 /
  0.985 V; ff -20 C, 3.6 V, high MIM 4.971 / 4.861 V, lift 1.113 / 1.122 V; ss 85 C, 3.0 V, low MIM 4.206
  / 4.000 V, lift 1.055 / 0.860 V (ss -20 C: 0.863 V at 1.3 pF, so 85 C is kept). The tightest margins
  are 29 mV on the stress (ff -20 C, 0.7 pF) and 60 mV on the lift (ss 85 C, 1.3 pF).
- What the clamp costs: where the lift passes its knee, RSTH sags 59-93 mV during the 200 ns pulse
  (rsth_droop_mv; ~1 mV before), so the soft-reset level now depends a little on the pulse width; at the
  low-lift end (1.3 pF, ss) the sag is 0.8-1.6 mV. The driver grew from 48.9 x 16.1 to 51.3 x 21.0 um and
  the column from 208.5 to 213.4 um in height.

### Boost end and edge skew (R19)

- **The settling figure hung on sub-ns edge skew: at ss_hot the settle deck gave 190.9 ns and the model
  bench's own transistor run 203.3 ns for the same step, TX 0.7 ns apart.** Two causes. The skew
  between the decks was numerical: ngspice's input bridge to the sequencer read the clock only at the
  solver's time points, so a rising edge was taken up to one time step (1 ns) late, by a different
  amount in each deck. Fix: benches/rcb_top.spice puts a time point 10 ps after each rising clock
  crossing (TX edges now identical at tt and 0.12 ns apart at ss_hot between the two decks; settle at tt
  173.8 -> 180.1 ns), and the model bench's transistor run carries the settle bench's boost-off copy, so
  the sequencer's kit buffers drive the same loads. The sensitivity itself is the design's: the boost
  ends at TX's falling edge while the column still falls 5.3-6.3 mV/ns at all five corners (settle,
  extracted, new figure col_slew_at_boost_end_mv_per_ns), so a TX shift moves how far the column is
  above its final level when the nominal sink takes over. Record (`make skew-record`, PWL controls from
  kit buffers, extracted, TX moved by -1, 0, +1 ns): 171.17, 176.96, 181.76 ns at tt and 203.95,
  210.17, 215.75 ns at ss_hot, up to 3.3 % against the 2 % aim.
- Attempts to end the boost after the slew (scratch and `signoff sim` runs, extracted): 7, 8 and 11
  cycles at ss_hot: -5.0, -4.0 and -1.7 mV/ns at the boost's end, settle 265, 306 and 355 ns (against
  210); 8 cycles at tt: the HR tail test failed; a 12-finger leg at 8 cycles at tt: 234 ns and boost
  ratio 0.65 (limit 0.6); a current-limited gate pull-down (1/4 device in XOFF's source), a taper: 224
  ns at tt with 5 cycles and 250 ns with 6; the same limiter at 1/0.8 (hand-edited extracted netlist,
  not drawn) cut VBB's dip at BST's falling edge from 84 to 31 mV and gave 169 ns (tt) and 171 ns
  (ss_hot) at 5 cycles, with the same skew spread (-3.2/+2.4 % at tt). Analysis: the 32 uA leg would hold
  the column ~0.3 V below its final level, so any fixed-length boost either ends inside the slew or
  leaves the column that far below, from where the follower's small-signal tail is slow; ending above
  the final level lets the nominal sink finish the slew in large signal, which is why the 6-cycle boost
  settles fastest. The boost's length stays 6 cycles; boost_end_slew (at least -1.0 mV/ns) stays open in
  signoff/pending with these figures, and the skew record's 3.3 % with it. What is left to try: end the
  boost on TX's own falling edge where the column sees it, so a TX shift moves both ends of the boost.
- **The model's settling error rose to 21 % at tt and 71 % at ss_hot (model bench, extracted).** Cause:
  the model stepped FD by the whole 500 mV within 2 ns of TX rising, but the transistors lift FD by the
  transfer gate's own kick while TX is open and take it back at TX's falling edge, the same instant the
  boost ends; the model's column then reached its final level at the boost's end and settled at once
  (60 ns at ss_hot), the transistors' column still had the kick to follow on the nominal sink. It showed
  once the new RST driver raised FD's reset level (2.89 -> 3.02 V at tt). Fix: the model carries the
  kick (V_FD + dV_tx while TX is open), measured in a block deck of the model bench on a lit transfer
  across TX's falling edge, the follower's coupling taken out.
- Attempts on the model's error at ss_hot, after the kick (model bench, extracted, `signoff sim`): the
  kick taken from a dark transfer (23.2 mV at tt, 20.9 mV at ss_hot): tt 1.5 %, ss_hot 23.4 %; from a lit
  transfer (23.8 mV at tt, 21.3 mV at ss_hot, kept): tt 1.2 %, ss_hot 22.7 %; the column wire as a node
  of its own (pixel end, wire resistance, readout end, hold branch, fitted from two admittance runs with
  the signal sample off and on: C 0.89 + 1.96 pF, R_w 390 ohm, hold 1.23 pF behind 4.1 kohm at tt, fit
  within 1.6 %): tt 18.6 %, ss_hot 23.7 %. That model followed the transistors' slew within 2 mV to the
  boost's end, but its tail was slower (47 ns against the transistors' 38 ns at tt, its own small-signal
  formula giving 36.5 ns without the select device and ~45 ns with it), so it was not kept. With the
  bench wire at its old 0.8 mm (scratch copy) the kept model is 8.5 % off at ss_hot: the 3.2 mm wire's
  800 ohm is what the lumped column does not carry. The row stays open in signoff/pending at ss_hot; it
  is met at the other four corners.

### Slips (R20)

- **The bench column wire was 800 um of metal1 (four 200 um sections) under a comment of 3.2 mm.** Fix:
  four 0.8 mm sections (res_generic_m1 w=0.5 l=800, ~200 ohm each), the row lines one 3.2 mm pi section.
  Its share of the settle figure's change was not run apart from the other changes.
- **The noise notes called the 32 parts left out the on-switches and the reset line;** they are the
  fully-on NMOS pull-downs (see "Noise bench (R14)", corrected). The count is unchanged with the new
  photodiode and RST driver (noise bench, extracted, tt: 32).
- **doc/layout_column.png's title carried a build folder.** Fix: the plot names its layout by the run's
  label or by the file's path inside the project only (recolboost/plots.py, tests/test_plots.py).
- **signoff/pending held a CI-time row that a clean clone disproved (915 s on an idle machine).** Removed.
- **The settle records (benches/records/settle_pwl.sp and settle_pwl_fine.sp) probed FD as xpix.fd,**
  the schematic's name; the extracted column, which `make records` simulates, names it xpix_fd, so those
  decks would have stopped. Cause: the name was not changed when the records moved to the drawn column.
  Fix: xpix_fd, as in the settle bench. The two records were not rerun (120 minutes each).
- **.ci/run fell back to a HOME under /tmp when none was set,** a machine path in a committed file. Fix:
  build/ci-home inside the clone.
- Note, not a failure: in the CI run signoff notes that one settle run's operating point converged only
  by ngspice's transient fallback. The settle rows at all five corners were measured from that run's
  waveforms as usual (the post's stillness and tail tests passed); the note was not traced further.

### Noise bench on the new RST driver

- **The first clean-clone run of this pass (commit b56c87b, 962 s) failed: the noise bench stopped with
  "FD sits at 3.018 V in the noise deck, not at 3.05 V".** Cause: the bench sets the RST row line's DC
  level so that FD sits at its operating reset level, correcting by FD's error one to one; with the new
  driver FD resets to 3.05 V at tt, near VDDA, where it follows the line with a slope of ~0.15 (scratch
  operating points: 2.987, 3.025, 3.058, 3.087 V for 4.25, 4.5, 5 and 6 V), and four steps ended 32 mV
  short. Fix: secant steps after the first one, up to eight operating points (recolboost/noisebench.py,
  tests in tests/test_noise.py): 3.0503 V against 3.0504 V, noise 165.9 uV (`signoff sim`, tt).

### CI run and CPU time (R20)

- The whole `.ci/run` in a fresh clone of commit 6159c26 with an empty HOME, on this 8-core machine with
  nothing else running (2026-12-24): 873 s, exit 0; pytest 209 passed; SIGNOFF PASS on the eight leaf and
  column configurations and SIGNOFF OPEN on `signoff/recolboost.toml` (24 of 26 rows met, the model at
  ss_hot and boost_end_slew open on the pending list; 3 of 3 faults caught); `time` gave 5696 s user and
  95 s system CPU. The run before it (commit b56c87b, 962 s) failed on the noise bench (above). The
  commits after 6159c26 change documents, the plots (from this run), test helpers, and recolboost/ppd.py,
  which now takes its vector and threshold helpers from recolboost/post.py; after that change pytest
  passed (209) and `signoff run signoff/rcb_pixel.toml`, the configuration that runs it, ended SIGNOFF
  PASS. The whole CI was then run again in a fresh clone of commit 6fb695d, with an empty HOME (which
  .ci/run now points inside the clone), on the same machine just after a restart, nothing else running
  (2026-12-24): 1024 s, exit 0, `time` 6570 s user and 108 s system; pytest 209 passed, the same
  verdicts, and every figure of signoff/recolboost.toml's table equal to the 6159c26 run's (no circuit,
  bench or layout changed between them).
- CPU seconds of each bench over its corners and samples, read from /proc every second during that run
  (ngspice and the command benches' own Python; the check tools, DRC, LVS, extraction and the flow, are not
  in it, ~270 s): model bench 980 (five corners, each with its block decks and a two-channel transistor
  run), power-up 960, settle 811, steps 805, ramp 673, offset 533 (30 samples), RST driver 196 in its own
  configuration (six corners, eight runs) and 85 in the channel's, column one-row bench 57, power 49,
  noise 8, photodiode bench 7, level shifter 7, the two planted faults' rows 134 (settle) and 84 (RST
  driver), pytest and signoff's own Python ~124. The records run outside CI: `make skew-record` (six
  settle runs), `make ppd-record` (one two-channel run, ~250 s) and `make crossings` (1305 s on 8 cores,
  ~9,900 CPU s, commit 9276fb2: every row held, doc/crossings.md).

## Third pass: the model, the sequencer's bench and flow

### Channel model

The model (`model/`) integrates the column and hold node with an EKV follower, the select device as a
resistance in its source, the diffusion coupled to the follower's source by beta, and the sink's DC
curves with the boost's measured time shape. Its parameters come from block simulations of the drawn
column in the model bench (`python3 -m model.bench`). Figures here are `signoff sim signoff/recolboost.toml
model` runs of the extracted column ("model bench") unless marked.

- **The follower and select device fitted as one device, against the column (scratch, tt).** A
  constant-slope EKV fitted to the current against FD and COL was 10.5 % rms off (33 % worst), because
  the select device's drop grows with the current. Fix: the bench brings FD and the follower's source
  out as two more ports of a copy of the extracted column, fits the follower against its own source, and
  takes the select device (with the column wire) as a resistance against the column level.
- **The select resistance as a line went negative (scratch, tt).** A straight line through the drops
  (-643 + 1710 V x ohm) was negative below 0.38 V, and the source-level solver then found no root at a
  0.1 V column. A quadratic did no better at fs_cold (105 % worst point). Fix: a table of medians in
  50 mV bands of column level, held flat beyond the levels swept (spread 0.8-2.5 % over the corners).
- **The source-level solver returned a midpoint (scratch, tt).** The guarded Newton step bisected after it
  had converged, so a 1.245 V column gave a source at 2.64 V and a 0.3 V error in the dark column level.
  Fix: the convergence test comes before the bracket test; pytest checks the solver through the tail
  time constant and the final level.
- **The admittance fit read the column wire's sections as the hold branch (scratch, tt).** Fitted from
  100 kHz to 10 GHz, C_col + C_h / (1 + jwRC_h) gave C_col 0.88 pF, C_h 2.72 pF and R 98 ohm (21 % off).
  Fix: the fit stops at 300 MHz, where the 2 pF wire is still lumped: 2.56 pF, 1.51 pF and 2.02 kohm,
  the low-frequency sum within 1 % of the 4.02 pF that the admittance shows at 100 kHz.
- **A constant slope factor n made the model's INL 0.82 % at fs_cold (model bench, fs_cold, against
  0.223 % on the ramp).** With n fixed, the follower's level shift is linear in FD, and the model's
  curvature came only from the select device. Fix: the EKV pinch-off voltage with the body factor gamma
  (PHI 0.8 V): the fit's rms error fell from 2.0-2.9 % to 1.1-1.4 % and the INL to 0.09 % at fs_cold.
- **The DC sweeps took 4 min 37 s a corner under signoff's start-up file (scratch, tt).** The first
  bench swept 29 FD levels by 116 column levels. With `ngbehavior=hsa`, which signoff's start-up file
  sets, a 192-point sweep took 34 s, and 6.5 s without it. The start-up file is signoff's and stays. Fix: the bench draws 21 currents from
  the column at 9 FD levels (189 points, all inside the fitted range), 16 s.
- **The model settles slower than the transistors (model bench, five corners).** After the fixes above
  the error is 1-10 %, always with the model slower. A static check agrees within 2 %: a 2 uA step drawn
  from the column moves it 19.23 mV on the transistors (FD floating) and 19.64 mV in the model. The
  difference is in the dynamics, most likely the lumped column (the wire's sections and the hold branch
  as one pole each). Not pursued further; the row holds with margin.

### Planted faults and CI time

- **The FD-capacitor fault made the fault stage 13 min long (CI run of commit db43581).** Left out of
  the pixel, the FD capacitor takes beta from 0.41 to 1.79-1.83 and the model bench's own step to
  1498-1615 mV, so model_fd_step fails at every corner (and the model row, 51-64 % at tt, fs_cold and
  ss_hot, `signoff sim` of a patched copy). signoff ran the row's five model-bench runs two at a time
  beside the other faults: 791 s for the faults, 2692 s for the whole `.ci/run` here. Fix: that fault is
  planted at release only, and the circuit fault that moves a model figure in CI is the RST driver's
  boost capacitor drawn 10 x 10 um: rsth_lift falls to 0.48-0.52 V at the five corners (rstdrv,
  extracted, a patched copy), and the model's reset level fd_reset_v from 2.890 to 2.467 V at tt (model
  bench, extracted, a patched copy), where the model row also fails (48 %). The configurations now run
  side by side with the channel's.
- **CI time (clean clone, empty HOME, 8 cores here).** Commit db43581: 2692 s (rows 1753 s, faults 791
  s). Commit 788af11, with the changes above: 2217 s, exit 0, SIGNOFF PASS on all nine configurations
  (rows 1831 s, faults 318 s, pytest 183 passed), the same figures as db43581. This is over the 30
  minutes that CI aims at. The model bench adds about 280 s of one core per corner (half of it its own
  two-row transistor run) and the flow about 170 s on two cores; during the rows every core is busy (a
  load average of 8.3 where it was read). The last run, on commit 792f033 (the plots and this note
  added), took 2475 s (rows 1863 s, faults 550 s), exit 0, SIGNOFF PASS on all nine, the same row
  figures: the fault stage varies with the load. The project's CI ran commit e2130a4 in 1660 s against 1911 s here,
  which puts this run near 1930 s there. Not cut further: what remains is the locked rows' benches
  (offset 30 samples, settle, steps, power-up and ramp at five corners) and the model's own run.
- **Tried and dropped: one row for the model bench's transistor run.** Starting HS at the dark level
  with `.ic` and simulating 1.97 us instead of 4.0 us failed the reset sample's residual check in the
  first row (HR still moving 0.2 mV per window, scratch, tt): the first row after the operating point is
  not a settled row, which is why the channel benches discard it. The bench keeps two rows.

- **The model bench's block decks hold the column with a voltage source.** To read the sink's and the
  follower's currents and the column's admittance, iv.sp, sink.sp, ac.sp and out.sp force COL (and FD)
  from bench sources with no source resistance; they are DC, AC and held-level characterisations, not
  driven signals. Its transistor run (benches/model_settle.sp) drives the channel as the settle bench does.

### Sequencer bench and flow

- **The sequencer hid unknown states from the reset test.** Its window comparators converted the count to
  int, which maps x to 0 in Icarus, so a counter left unreset gave known (wrong) outputs and
  unknown_outputs stayed 0 (a planted unreset counter, in a throwaway copy: 10,730 failures, 0 unknown).
  Fix: the comparators work in the counter's width, so an unknown count or boost_len shows as an unknown
  output (the same planted bug: 4,860 unknown outputs).
- **rst_n missed removal by 77 ps at 9 flip-flops after the clock tree (flow, fast corner).** Hold repair
  put one delay buffer on rst_n; the final hold slack is 0.270 ns at the fast corner.
- **The flow script refused a work folder inside the repository,** which is where `signoff run` puts its
  run folders. Fix: the folder comes from `$SIGNOFF_DIR` as given.
- **The flow passes the SDC's period to abc in ps.** Read from the SDC, abc got 10 ps. Fix:
  ABC_CLOCK_PERIOD_IN_PS = 10000.

## Second pass: review R9-R15 and the drawn column

### Small steps and the reset sample (R9)

- **A dark row after a lit row settled in ~435 ns at ss_hot (CI ramp waveforms, first cut).** The boost
  pulls the column to FD - Vgs(I_nom + I_boost); when FD barely moves the column undershoots by the extra
  Vgs of the boost current and recovers with the column's tau. Scratch exploration (ideal-drive decks):
  a wider follower alone did not help (W 2, 4, 8, 16 at L 0.5: 455 to ~430 ns at ss_hot, since beta rises
  with its Cgs); a larger FD capacitance did (2.8 um square gate capacitor at SF 8/0.8: 400 -> 305 ns at
  ss_hot, the transfer pedestal 105 -> 29 mV); a higher nominal sink did (5 -> 8 uA: 392 -> 310 ns).
  The boost undershoot U(+30 uA) fell from 185 mV (SF 2/0.5) to 110 mV (SF 8/0.8).
- Fix: pixel follower 4 x 2/0.8 (near weak inversion, ~4x the gate area, so less 1/f), FD capacitor
  2.8 x 2.8 um (~23 fF), nominal sink 8 uA, boost leg of sixteen 1/0.8 units (~32 uA). The steps bench
  (benches/steps.sp: FD steps of 0 to 500 mV after dark and lit rows, signal and reset samples) and the
  project rows settle_any_step and reset_settle_any_step (at most 400 ns) guard it. Extracted, five
  corners, CI run: worst signal 236/214/211/302/258 ns and reset 245/221/219/312/268 ns (tt/fs_cold/
  sf_cold/ss_hot/ff_hot); at the crossings the worst is 296/305 ns (fs_hot at 3.0 V).
- **The boost ratio failed after drawing (0.644 at tt, extracted, twelve 1/0.8 boost units; 0.6 max;
  `signoff sim signoff/recolboost.toml settle --corner tt`, as for each attempt below).**
  The boost leg's gate capacitance, switched from VSS onto VBB at each BST edge, pulled VBB down by 95 mV
  extracted against 63 mV on the schematic (the drawn gate and wiring capacitance), so the boost gave
  less current. Attempts: 14 units gave 0.569 (met, little margin); 15 units could not be drawn with a
  matching LVS on the first drawing and were not pursued; 16 units (with the sink leaf widened to
  19.83 um) gave 0.373 at tt, extracted (0.469 once the light was scaled per corner, below: a 498 mV
  step at tt against 482 mV). The planted fault vbb_diode_wide (the VBB diode drawn 4 um wide,
  so the boost leg mirrors a quarter of its current) fails boost_ratio (0.93 at tt, a trial on the
  twelve-unit leg).

### Top headroom at sf_cold (R10)

- **OUTR within 60 mV of VDDA, INL 2.30 % at sf_cold (ramp, schematic, first cut).** At sf (slow NMOS,
  fast PMOS) and 3.0 V, cold, the column's reset level was high (FD ~3.0 V through an L = 0.5 reset
  device, follower Vgs low) and the output followers (|Vgs| small at fast PMOS) pushed OUTR to the rail:
  the sources went into triode. Scratch scans: the reset device at L 0.5/0.8/1.0 put FD at 3.003/2.790/
  2.738 V and the column reset at 1.680/1.514/1.472 V at sf_cold, and the fs_cold floor at 0.931/0.794/
  0.772 V; an output pair 120/1 on 32/8 sources held 1 % gain to HR 1.675 V against 1.475 V for 40/2 on
  8/4. Fix: reset device L = 1, follower L = 0.8, output followers 24 x 5/1 (weak inversion, larger
  |Vgs|) on 4 x 8/8 sources at 2 uA. Extracted, CI run: top headroom 0.822/0.954/0.477/0.798/0.918 V (tt/fs_cold/
  sf_cold/ss_hot/ff_hot), INL 0.119/0.223/0.128/0.100/0.062 %, column floor 0.678 V at fs_cold.

### Offset (R11)

- **Schematic sigma 3.28 mV over 30 seeds (first cut; 95 % upper bound 4.42 mV).** How it was found: a
  scratch script added a 20 mV source in series with each device's gate, in turn, ran the CDS of a dark
  row, and multiplied the sensitivity (mV of CDS per mV of gate offset) by the device's sigma(Vt) =
  A_Vt / sqrt(W L) (A_Vt 8.2 mV um NMOS, 12.0 mV um PMOS, the values used in that script), then summed in
  quadrature. First cut: 3.86 mV, of which the transfer gate 2.92 (its pedestal through a small FD
  capacitance), output followers 1.32/1.33, their sources 0.95/0.97, reset 0.70, pixel follower 0.65.
- Fix: the larger FD capacitor (the pedestal's share), the larger output pair. The same breakdown on the
  new sizes: 1.76 mV (followers 1.09 each, TX 0.59, sources 0.42 each). Schematic, 10 seeds at tt
  (`signoff sim ... offset --samples 10`): sigma 1.84 mV. Extracted, 30 seeds, CI run: 2.12 mV.
- The photodiode model adds numerical noise of ~+-0.5 mV to a CDS value between circuits that differ only
  by a 20 mV gate offset on a switch (scratch, reltol 1e-5), so offsets below ~1 mV are not resolved.

### FD drift (R12)

- **FD and HS fell 0.54-0.75 mV/us before the SHS edge (CI waveforms, first cut).** Not the device: ngspice
  puts gmin (1 pS by default) across every junction, and FD has two (the reset device's source and the
  transfer gate's drain): ~2 pS x V(FD), ~5 pA. Fix: gmin 1e-15 in the settle deck; the kit's own junction
  leakage remains, and the settle bench prints FD's slope before the final value as fd_drift_mv_per_us:
  -0.00014/-0.00029/-0.00013/-0.0022/-0.0022 mV/us (tt/fs_cold/sf_cold/ss_hot/ff_hot, extracted, CI
  run), at least 250 times below the first cut's figure.

### Run time (R13)

- **The settle deck stalled at fs_cold (killed after 23 min CPU with no result).** Two causes were found.
  Scratch copies of the fs_cold decks (schematic) showed them. (1) With signoff's `ngbehavior=hsa` the
  fs_cold settle and steps decks stopped advancing at the TX rise
  (t = 0.8966 us); without hsa the same deck ran 2.5 us in 39 s; PWL controls in place of the d_cosim
  sequencer also ran. (2) The root cause: the bench column wire's four junction devices (the 319
  unselected select junctions, lumped) had as = 0 and ps = 0, so the model's body-resistance node had no
  inner junction and floated; it oscillated 0.65 V peak to peak with the step at 1.7e-16 s. Fix: as = ad,
  ps = pd: 1 us in 31 s (was stalled for over 300 s). Run times of the whole CI are in the CI section.

### Noise bench (R14)

- **The noise bench held FD at its DC level (2.41 V), where the bootstrap cannot act.** Fix: the bench
  (recolboost/noisebench.py, a command bench) runs a short transient of the column to find FD's operating
  reset level and holds FD there through the reset device, whose row line a noiseless 1 Gohm resistor
  sets; it finds the devices by their terminals, so it runs on the schematic and on the extracted netlist
  alike. Extracted, tt, CI run: 162.7 uV (column 110.6, hold caps 91.0, select 26.0, output pair 72.7), FD at
  2.907 V; 32 device parts are left out, printed as a note: the '.id' (channel thermal) parts that this kit
  gives as NaN for a fully-on nfet_g5v0d10v5, here the on NMOS pull-downs of the six level shifters and of
  the RST driver and the boost leg's gate pull-down (XOFF), none of them in the signal path. An earlier
  note called them the on-switches and the reset line, which are taken out of the sum and added by hand;
  corrected after the review (R20).

### Settling measurement

- **The residual test failed at tt on a still tail (settle, schematic, `signoff sim`).** The three window means over the
  tail differed by ~50 uV (1.59342, 1.59348, 1.59347 V), above the 20 uV floor of the geometric-tail test.
  Fix: the floor is 0.1 mV, a tenth of the 1 mV settling band.
- **FD step per corner (settle, extracted, `signoff sim` at the five corners).** With one light level the FD step read 481.8/450.6/469.0/
  471.6/504.6 mV (tt/fs_cold/sf_cold/ss_hot/ff_hot), outside 475-525 mV at three corners. Fix: the light
  scale per corner class in the bench (tt 1.038, cold 1.087, ss 1.060, ff 0.991).
- **A dark row read 153.7 mV CDS at ff_hot on a one-row column bench (extracted, `signoff run
  signoff/rcb_column.toml`).** The output pair started
  cold: a first row from a cold output pair reads ~91 mV. Fix: the column bench runs two rows and judges
  the second.

### Power-up on the drawn column

- **The power-up rows gave no value at sf_cold (powerup, extracted, `signoff run` in a fresh clone of commit 9c49fd5).** The post script
  refused case ah: with VDDA up and VDL absent, the RST shifter's OUT was low although its latch was
  started with Q high. Every shifter at sf_cold showed OUT and OUTB both low when VDL began to rise (at
  tt the VDDA-first case started low showed the same): with both NMOS pull-downs off (their gates are on
  the absent 1.8 V side) neither latch node is held low, and both float up to VDDA through the
  coupling of the rising supply (fast PMOS, slow NMOS), so the .ic start of 0.3 V is lost. The drawn
  shifter holds no state without VDL; its outputs sit low, the idle state of every control. Fix (in the
  measurement, whose premise was wrong): a VDDA-first case is accepted if its outputs show the start or
  this unlatched state, and the figures starts_held and starts_unlatched count them; a start that shows
  neither (the opposite state, or an output between the levels) is still refused. The rows are
  unchanged: after both supplies are up every control follows within the first row at all five
  corners (rows_to_valid 0, no undefined or wrong idle control).

### Settling stretch (300 ns)

- The first cut missed it (338 ns at ss_hot). The R9 sizes met it without a separate attempt: settle
  166/219/189/191/216 ns (tt/fs_cold/sf_cold/ss_hot/ff_hot, extracted, the `.ci/run` of commit 06fe2a7),
  boost off 355/344/334/414/367 ns, boost ratio 0.469 at tt.

### Crossings and records

- `make crossings` (extracted, outside CI): ls, rstdrv, ramp and steps at ss_cold, ff_cold at 3.6 V,
  ff_hot and fs_hot at 3.0 V, sf_hot, ff_hot with high R/C, ss_hot with low R/C; every row met. Worst:
  steps 296 ns (fs_hot, 3.0 V), RST lift 0.836 V (ff_hot, 3.0 V), RST peak 4.79 V (ff_hot, high R/C),
  shifter 2.90 ns (ss_hot, low R/C, 3.6 V). The ramp at fs_cold and sf_cold with 30 seeds each: INL at
  most 0.234 %, column floor at least 0.662 V, top headroom at least 0.459 V. Full figures in
  doc/crossings.md.
- `make records` (schematic, tt): I(Mnom) 8.060 uA at the SHR edge and 8.026 uA at the SHS edge for
  boost_len 0, 6 and 31 alike (R1); settle on PWL controls from kit buffers 189.68 ns at reltol 1e-5 and
  188.18 ns at 1e-6 (R6, 0.8 %).
- `make skew-record` (extracted, PWL controls from kit buffers, boost_len 6, commit 01718c2):
  settle_ns with both TX pulses moved by -1, 0 and +1 ns is 171.17, 176.96 and 181.76 ns at tt and
  203.95, 210.17 and 215.75 ns at ss_hot, so it moves by up to 3.3 % against the aim of 2 % (R19, open).

## Channel

- **No-boost settling looked fast, boost ratio 0.67-0.68 at tt (settle, tt).** The settle bench lit both
  rows, so HS held the previous row's signal level when SHS opened; charge sharing with the 1 pF hold cap
  then slewed a quarter of the step for free, and the boost-off copy settled in ~415 ns. Cause: a bench
  that hid the worst case. Fix: the first row is dark, so the hold cap starts at the dark level and the
  column and hold cap both swing the whole step (the harder case for settle_ns): settle 212 ns, boost off
  564 ns, ratio 0.38 (settle, tt).
- **A dark row showed an FD step of 120-160 mV (ramp, tt).** The photodiode model's PD node (1 fF) kept
  the FD level from the previous transfer and shared it with FD at the next one. Fix: with TX closed the PD
  node follows the well again; electrons that the closing transfer gate pushes back go into the well (and
  come out at the next transfer, as in a real pinned photodiode). A constant transfer-gate pedestal of
  ~90-160 mV remains (the thick-oxide TX channel charge); it is common to every row and the gain and INL
  are taken against the measured FD steps.
- **The first row was not dark (settle, tt).** The photodiode well had only a 1 Tohm leak to the
  pinning voltage, as weak as ngspice's gmin to ground, so the operating point left the well half full
  and 1 V of charge moved in row 0. First fix: `.ic` on each well. That made the settle bench at fs_cold
  crawl (0.5 us of simulated time took over 4 min; the whole run hit signoff's 30 min limit), while the same
  deck without `.ic` took 47 s for 0.5 us. Fix: the photodiode model holds its well at the pinning voltage
  through 1 mS for the first 10 ns (the operating point included), then that path opens for good.
- **FD step read too early.** Read 30 ns after TX falls, FD was still following the boosted column through
  the follower's gate-source capacitance (466 vs 480 mV). Fix: FD is read where HS is, 10 ns before SHS
  falls.
- **Boost length.** With the plan's default (boost ending 10-30 ns after TX falls, boost_len 8) the column
  undershot by ~130 mV and settled in 341 ns (ideal-drive, tt); boost_len 4 gave 298 ns and 6 gave 279 ns
  (settle, tt, lit previous row). Cause: the 35 uA boost drives the follower ~90 mV past its final level,
  and the recovery tail runs with the column's tau (~50 ns). Fix: boost_len defaults to 6 on the benches
  (the boost ends with TX).
- **Headroom at fs_cold, with and without the RST driver (ramp, fs_cold).** With a plain 3.3 V RST the
  column fell to col_min_v = 0.291 V with FD steps only up to 399 mV, below the 0.3 V floor that the
  architecture set for dropping the driver; with rcb_rstdrv (RST at VDDA + ~1 V) col_min_v = 0.878 V.
  Choice: the bootstrapped driver stays.
- **INL 5.2 % at ff_hot with the RST driver (ramp, ff_hot).** The hard reset puts the column at ~2.3 V at
  3.6 V, and the first output pair (PMOS followers 10/5 at 8 uA, |Vgs| ~1.4 V; sources 8/2) pushed OUTR
  into VDDA, so the current sources left saturation at the dark end. Fix: followers 40/2 in weak
  inversion at 4 uA (|Vgs| near |Vt|), current sources 8/4 (Vdsat ~0.15 V).

## Benches and tools

- **Second sequencer in one deck had no ports.** libvvp runs one simulation a process, so a second
  d_cosim instance gets 0 inputs and 0 outputs. Fix: one sequencer per deck; the settle bench's boost-off
  copy gets the same controls with its BST input held low by a kit buffer whose input is tied to VSS,
  which is what the sequencer drives with boost_len = 0.
- **BST lasted 25 cycles with boost_len 6.** The wrapper's boost_len straps pulled each bit to the wrong
  rail. Fix: pull-up and pull-down expressions swapped.
- **R6 record: the settle bench with reltol cut tenfold (1e-6, tt).** The first try stopped on
  'timestep too small' at 67 ns, on the VDLS supply branch (a 0.5 ohm source with no decoupling: the same
  cause as at fs_cold, since fixed). The second try, with the decoupled supplies, ran 80 min and stopped on 'timestep too small' at
  347 ns, on the sequencer wrapper's dac_bridge output branch (an XSPICE source with 0.3 ns edges into a
  kit buffer). The record stays on the pending list (r6_reltol); a next try would soften that bridge's
  edges or run the solver comparison on a deck without the co-simulation.
- **Channel benches ran 2-5x slower than they need (settle, tt: over 13 min once).** The bench clock was a
  pulse with 0.2 ns edges, whose breakpoints held the time step near 0.3 ns over the whole record. Fix: a
  100 MHz sine through 50 ohm with the same rising mid-level crossings (~1 ns edges): ramp 123 s and
  settle 162 s at tt, alone on the machine.
- **Power-up bench: 6.4 min a corner.** Same cause (pulse clock). Fix: sine clock, 2 ns maximum step,
  reltol 1e-3 (the check is at 20 % / 80 % of VDDA): 2-2.75 min a corner.
- **Shifter latch with no defined start (powerup, one channel, tt, a scratch run).** With VDDA up first
  and VDL absent, the latch came up Q = 2.97 V with QB floating at 1.44 V: the start was set by small
  asymmetries. Fix: the bench starts the latches both ways by `.ic`, and its measurement refuses a
  VDDA-first case whose outputs do not show that start.
- **col_min_v read the discarded row's floor (measurement code, synthetic test).** The first row's low
  column lasts until the next reset. Fix: the floor is taken from the first kept row's TX rise on.
- **The HR residual gave a huge number on a linear ramp instead of failing (measurement code).** The
  window ratio came out at 0.9999 and passed an r < 1 test. Fix: only r < 0.9 is accepted; otherwise the
  measurement fails.
- **Noise deck.** `.noise` needs a source with an AC value as its input (a separate 0 V source now), and
  ngspice keeps per-device lines only with one point per summary. The floating diffusion has no DC
  path, so its operating point put the follower off (gm ~ 1 nS); RST is held on in the noise bench to give
  FD its reset level, and its line (reset noise, which CDS cancels) is taken out with the switches'.
- **Photodiode light as a B-source.** The settle bench scales the light per corner; a `pwl(time, ...)`
  inside a B-source extrapolates linearly past its last point, so the current reversed after the pulse
  and the well rose by 20 V (scratch test). Fix: a last point at 1 s.
- **FD step moved with the corner (settle, ss_hot 555 mV, ff_hot 652 mV, fs_cold 507 mV, same charge).**
  FD's capacitance and the transfer gate's pedestal move with process, supply and temperature. Fix: the
  settle bench scales the light per corner (found from its own fd_step_mv), and the project row fd_step
  holds 500 mV +- 5 % at every corner.

## Level shifter and RST driver

- **Slow shifter fall edge (ls, ss_hot: 3.7 ns).** PMOS loads at L = 2 um charged QB slowly. Fix: L = 1 um
  loads, 2.7 ns, still flipping with VDL at 1.3 V at the R7 corner.
- **Boosted plate B dipped 0.62 V below VDDA at the start of the RST pulse (rstdrv, first cut).** B was
  joined to RSTH while RSTH was at 0 V, sharing C_B's charge with the 1 pF line faster than the precharge
  PMOS could refill it, and forward-biasing that PMOS's junction into its n-well. Fix: a phase-1 PMOS (MPR)
  charges RSTH to VDDA first; MPS joins B to RSTH only when both are at VDDA.
- **B overshot to 4.73 V and dipped 0.46 V at the bottom-plate edges (rstdrv, second cut).** A 1 ns edge
  on D against a W = 4 um MPS. Fix: a weaker D driver (~4 ns edge) and MPS W = 10 um; B stays within 20 mV
  of RSTH.
- **B dipped 0.16 V at the end of the pulse.** MPS turned off before D had finished falling. Fix: the
  delay's PMOS from L = 1 to 3 um, so MPS turns off 8-16 ns after IN falls.
- **Delay node kicked to -0.5 V and 3.6 V by IN's edges.** The gate capacitance of an L = 20 um switch.
  Fix: a minimum switch plus a separate long-L limiter with its gate on VDDA.
- **Lift 0.763 V at ff_hot with VDDA at 3.0 V and the low MIM corner (a crossing).** C_B too small there.
  Fix: C_B from 14.5 to 15.2 um square (lift 0.821 V); the peak at high cap and 3.6 V rose from 4.71 to
  4.79 V, still under 5.0 V.

## Sequencer

- **Icarus outputs unknown until the first clock edge in a stand-alone run.** The asynchronous reset
  at time 0 is missed when rst_n starts at 0 (a time-0 race in the simulator). In co-simulation d_cosim
  starts the outputs at 0; the reset test (tb/rcb_seq_reset_tb.sv) takes rst_n low after time 0.
- **An adc_bridge with in_low < in_high could pass an X to the clock** (0 -> X -> 1 is two rising edges in
  Verilog). Fix: in_low = in_high = vlogic / 2.

## CI

- Second pass, the whole `.ci/run` in a fresh clone with an empty HOME (8 cores, 2026-12-23), extracted
  column. First, on commit 9c49fd5: `signoff run signoff/recolboost.toml` alone took 2011 s for the rows
  and 539 s for the planted fault (42.5 min; the project's CI reported 1935 s for its whole run of that
  commit ac8fb38), and it failed: the power-up rows had no value at sf_cold (see "Power-up on the drawn column").
  Run times per bench (sum over corners and samples, CPU seconds, eight runs sharing the cores): offset
  3593 (30 samples of two rows), settle 2693, powerup 2565, steps 2555, ramp 1939, rstdrv 189, power
  174, noise ~30, ls 4. Where the time goes (profile of the steps deck, tt, 1.1 us): 4842 accepted and
  1285 rejected time points, 3.9 Newton iterations each, 66 % of the time in device evaluation (311
  MOSFETs in the extracted column); ~70 % of the points fall within 3 ns of a control edge, ~400 steps
  below 10 ps each, on the level shifters' internal nodes (20-70 ps edges) at reltol 1e-5.
- Cuts: the offset bench runs one dark row (its sigma over the 30 samples was 2.117 mV on the first row
  and 2.078 mV on the second, correlation 0.997); the leaf configurations run side by side. On commit
  06fe2a7: 2220 s for the whole `.ci/run` (rows 1684 s, fault 416 s), exit 0, last line SIGNOFF OPEN
  (every transistor row met; the model and sequencer rows open), pytest 118 passed. In that run the
  last two power-up corners started only after the steps runs, 1205 s in, and ran alone to 1678 s; the
  project rows are now listed longest first, so those runs start with the others. On commit e2130a4:
  1911 s for the whole `.ci/run` (rows 1461 s, fault 354 s, the leaf configurations side by side ~3 min),
  exit 0, SIGNOFF OPEN, pytest 123 passed, the same figures. This machine is slower than the project's
  CI (1935 s there against ~2700 s here for commit ac8fb38), so the run is expected well under 30 minutes
  there; here it is 32 minutes.
- Tried and dropped: running the settle bench's boost-off copy only at the nominal supply with ngspice's
  `.if`: with `.if` in the deck ngspice no longer found the kit's model parameters (undefined parameter
  crdlm5 in the MIM capacitor model), so the deck keeps both channels at every corner.

### First cut

- The whole `.ci/run` in a fresh clone (8 cores, 2026-12-22): 849 s, of which `signoff run` 691 s for the
  rows and 141 s for the planted fault; last line SIGNOFF OPEN (every transistor row met; the model and
  sequencer-flow rows are on the pending list). pytest: 78 passed. Run again after the settle bench
  learnt to print I(Mnom): 821 s (rows 672 s, fault 130 s), the same figures, SIGNOFF OPEN, exit 0.
  Last run, on the final sources (commit 99b994d): 638 s, SIGNOFF OPEN, exit 0, pytest 78 passed.
- Each bench's time at tt inside that run (8 runs sharing the cores): settle 239 s (362 s at fs_cold),
  ramp 194 s (218 s at fs_cold), powerup 195 s, power 72 s, offset 55 s a sample (30 samples), rstdrv
  23 s, noise 2 s; ls (fs_cold at 3.6 V) 3 s. Alone on the machine: settle 162 s, ramp 123 s at tt.

## Stretch rows missed in the first cut (both met in the second pass)

- **settle_stretch (300 ns): 338 ns at ss_hot, 333 ns at ff_hot (CI run).** After the boost ends the
  column recovers with its own tau = (1+beta)C/(gm + (1+beta)gmb), ~50 ns at 5 uA on ~3.8 pF; a shorter
  boost (boost_len 4) was slower at tt (298 against 279 ns, lit previous row), a longer one undershoots
  more. Not attempted further in this first cut.
- **noise_stretch (200 uV): 241 uV at tt (noise, CI run).** 209 uV of it is the column through the CDS
  filter, nearly all the pixel follower's 1/f (W/L = 2/0.5, 1 um^2). A larger follower is quieter in 1/f
  but its gate capacitance raises beta and slows settling (W/L = 4/1 has ~5x the gate-source capacitance:
  device characterisation at tt, a scratch deck). Not attempted further in this first cut.
