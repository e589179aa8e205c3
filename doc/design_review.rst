RecolBoost design review
========================

The plan was reviewed before design work (R1-R8), then read again for faults it did not show (the
second review, two cases), the first cut was reviewed with its CI waveforms (R9-R15), the drawn column
with the CI waveforms and GDS of commit b8205e5 (R16-R20), and the array plan (A1-A4). Each row gives
the failing case, its severity, the fix or the reason for none, and the test or run that covers it.
Figures name their run; "extracted" is the drawn blocks' netlists, "schematic" the cells' SPICE. Where a
figure in R1-R15 says "CI run" it is the whole ``.ci/run`` in a fresh clone of commit e2130a4,
2026-12-23 (the same figures as that of commit 06fe2a7); in R17-R20 it is that of commit 6159c26,
2026-12-24, on the single drawn column; in R16 and A1-A4 it is that of commit ad5e707, 2026-12-24, on
the array.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - The boost leg on the shared VBN line kicked it 20-60 mV, so the column sat low for 0.4-0.7 us.
     - High
     - Boost leg of short L on its own line VBB, switched at its gate between VBB and VSS; the nominal
       sink alone on VBN.
     - Rows settle and boost_ratio; the settle bench prints the VBN and VBB excursions. Record
       (``make records``, sink, schematic, tt): the nominal sink carries 8.060 uA at the SHR edge and
       8.026 uA at the SHS edge for boost_len 0, 6 and 31 alike.
   * - R2
     - No headroom at fs_cold: the column fell to ~0 V after a 500 mV step.
     - High
     - Bootstrapped RST driver (rcb_rstdrv), RST at VDDA + ~1 V.
     - Rows function, inl, rsth_max, rsth_lift at every corner; ramp prints col_min_v (0.678 V at fs_cold,
       extracted, CI run); the crossings and the fs_cold and sf_cold ramps with 30 seeds (``make crossings``).
   * - R3
     - The boost benefit was budgeted wrong (TX counted twice).
     - High
     - TX 60 ns, boost ending with TX, nominal sink low, boost sized to slew the step within TX.
     - Row boost_ratio (0.469 at tt, extracted, the ``.ci/run`` of commit 06fe2a7).
   * - R4
     - The reset sample's settling was not measured.
     - Medium
     - R1 removes the cause; the settle bench prints hr_residual_mv.
     - Test of the residual measurement (tests/test_measure.py); row reset_settle_any_step (R9).
   * - R5
     - The model's tau and beta were assumed.
     - Medium
     - The model integrates C dV/dt = I_SF - I_sink with an EKV follower, the select device in its
       source and beta measured on the drawn column (FD's coupling to the follower's source).
     - Row model at every corner: settle_err_pct 9.7 / 8.9 / 7.0 / 6.1 / 1.2 % at tt / fs_cold /
       sf_cold / ss_hot / ff_hot (model bench, extracted, the ``.ci/run`` of commit 788af11); pytest of
       the model on a constant-current slew, a pure exponential of known tau with beta 0 and 0.4, and
       missing or garbled parameter files (tests/test_model.py).
   * - R6
     - The solver's default reltol was coarser than the 1 mV band.
     - Medium
     - reltol 1e-5 and a 1 ns maximum step in the decks that judge 1 mV.
     - Record (``make records``, settle on PWL controls, schematic, tt): settle_ns 189.68 ns at reltol
       1e-5 and 188.18 ns at 1e-6 (0.8 %).
   * - R7
     - The level shifter's worst case (VDDA 3.6 V, vlogic 1.62 V, slow NMOS, cold) was in no corner.
     - Medium
     - Long, narrow PMOS loads.
     - Row ls_delay_worst (fs_cold at 3.6 V); rcb_ls.toml on the drawn shifter.
   * - R8
     - Power-up judged on a metastable operating point.
     - Medium
     - Separate powerup bench, latches started both ways, both supply orders.
     - Rows powerup_rows, powerup_defined, powerup_idle (0, 0, 0 at all five corners, extracted, CI run); the
       figures starts_held and starts_unlatched.
   * - Second review, 1
     - Leaves drawn alone and joined by ideal wires would hide assembly faults (HR and HS swapped, a few
       fF more from SHR to HR than from SHS to HS).
     - High
     - The column is drawn whole (layout/rcb_column.tcl) and every row runs on its extracted netlist;
       mirror-image halves with equal SHR/SHS and SHRB/SHSB routes.
     - rcb_column.toml: DRC, LVS, rows sample_coupling_match and sample_coupling_match_b (SHR-HR and
       SHS-HS both 0.0495 fF, SHRB-HR and SHSB-HS both 0.0540 fF, extracted, CI run); the layout fault
       vbp_via_missing, caught by LVS.
   * - Second review, 2
     - The 3.3 V row lines had no port, so their ~1 pF loads could not be attached.
     - High
     - rcb_column brings out RSTH, TXH and SELH; the benches load each with a ~1 pF row line.
     - Rows rsth_max and rsth_lift.
   * - R9
     - A dark row settled slowest (435 ns at ss_hot): the boost pulls the column to FD - Vgs(I_nom +
       I_boost), and the tail decays with the column's tau.
     - High
     - Follower 8/0.8 near weak inversion with a 23 fF FD capacitor (beta ~0.4), nominal sink 8 uA,
       boost of sixteen 1/0.8 units; see doc/design-notes.md.
     - Steps bench, rows settle_any_step and reset_settle_any_step (at most 400 ns): 302 and 312 ns at
       ss_hot, extracted, CI run.
   * - R10
     - No top headroom at sf_cold: OUTR 60 mV below VDDA, INL 2.30 %.
     - High
     - Reset device L = 1 (FD ~0.2 V lower), follower L = 0.8, output followers 120/1 in weak inversion
       on 32/8 sources copied from a 32/8 diode.
     - Row top_headroom (ramp.outr_headroom_v at least 0.2 V): 0.477 V at sf_cold, extracted, CI run; row inl
       (0.128 % at sf_cold, extracted, CI run).
   * - R11
     - Offset sigma 3.28 mV over 30 seeds; the 95 % upper bound of that estimate is 4.42 mV.
     - Medium
     - Breakdown by gate-offset sensitivities times A_Vt / sqrt(WL): the transfer gate's pedestal and
       the output pair carried it (3.86 mV in quadrature; TX 2.92). Larger FD capacitor, output
       followers 24 x 5/1, sources 4 x 8/8: 1.76 mV by the same breakdown.
     - Row offset: 2.12 mV (30 seeds, extracted, the ``.ci/run`` of commit 06fe2a7); schematic, 10
       seeds at tt: 1.84 mV; the breakdown in doc/design-notes.md.
   * - R12
     - FD and HS fell 0.54-0.75 mV/us before the SHS edge.
     - Low
     - Not the device: ngspice's default gmin (1 pS) across FD's two junctions drew ~5 pA. The settle
       deck sets gmin to 1e-15; what remains is the kit's junction leakage.
     - The settle bench prints fd_drift_mv_per_us (FD's slope before the final value); test of the
       drift measurement (tests/test_measure.py).
   * - R13
     - The settle deck's run time jumped from minutes to over 20 minutes with small changes.
     - Medium
     - The bench column wire's 320 um junction devices had no inner junction area: the model's
       body-resistance node there floated and held the solver at femtosecond steps.
     - Run times in doc/design-notes.md (section CI); the whole ``.ci/run`` of commit 06fe2a7 took 2220 s
       on this machine, the extracted column included.
   * - R14
     - The noise bench held FD at its DC level (2.41 V), not its operating reset level.
     - Low
     - The noise bench finds FD's operating level in a short transient of the column and holds it
       there through the reset device, whose row line a noiseless 1 Gohm resistor sets.
     - Row noise (162.7 uV at tt, extracted, CI run; an estimate from .noise).
   * - R15
     - Documents disagreed with the circuit (output-pair current, TG range, reset type, CI's pending
       list, two review tables).
     - Low
     - Documents corrected; one review table (this file); .ci/run prints signoff/pending.
     - This file; doc/datasheet.md.
   * - R16
     - The drawn column is 99.8 um wide (rcb_sh alone 76.6 um) under a 10 um pixel, and the row drivers
       and the bias, one per row and one per array, are drawn inside it: the layout cannot be arrayed.
     - High
     - The array organisation: rcb_slice (sink with boost leg and its own VBB decoupling,
       sample-and-hold, output pair) 20.0 x 311.0 um at the 20 um column pitch, every shared line
       straight across; rcb_rowdrv (three shifters and the RST driver as 10 um strips) 225.5 x 10.0 um
       at the row pitch; rcb_ctrl (bias for 320 slices, three shifters, six line drivers) placed once;
       the pixel draws its own column-line segment. The drawn column and its configuration went;
       cells/rcb_column.spice stays the level above, joining the drawn blocks through the array's
       lines as bench loads (benches/rcb_array.spice: 3.2 mm lines and rails, the other 319 columns,
       near and far replicas).
     - Row slice_width (20.0 um, from the GDS) and the tiles' DRC and LVS (signoff/rcb_slice.toml,
       rcb_rowdrv.toml, rcb_pixel.toml); row xtalk on the extracted tile of three slices (-0.013 mV at
       tt, -0.014 mV at ff_hot); every channel row on the extracted pixel, slice, row driver and
       controls (signoff/recolboost.toml, CI run); rows streak and steady_settle/steady_vbb_drift;
       power per column in three parts; fault slice_vbp_via_missing and slice_vbb_decap_via_missing
       (LVS) in place of the column's.
   * - A1
     - VBB runs out of charge in the array: the gate-switched boost legs take ~30 fC a slice at each BST
       edge, ~9.6 uA on average for 320 slices against a 2 uA branch.
     - High
     - A 100 uA VBB branch (50 units of the boost leg's 1/0.8) and each slice's own 2.3 pF of
       thin-oxide decoupling on a 4 um VBB line; the controls' 150 pF and charge kick of the first cut
       went with the far slices' line resistance (doc/design-notes.md).
     - Row steady_vbb_drift (five rows of every slice boosting: -0.20 mV at tt, ``signoff sim``,
       extracted); row ctrl_vbb_loss (signoff/rcb_ctrl.toml: 29.8-39.5 mV against 25 mV, open); row
       vbb_droop (signoff/rcb_colsink.toml: 13.3-15.0 mV); rows settle and boost_ratio (CI run).
   * - A2
     - VBN and VBP keep single-column masters: the other columns' kick on VBN reads as a ~6 mV streak,
       and VBP's 335 pF takes ~84 rows at power-up.
     - High
     - VBN master 160 units of 4/4 at 1 uA (160 uA), VBP 64 fingers of 8/8 (32 uA), each fed from the
       5 uA reference through PMOS units. A slimmed 40 uA VBN master left HS moving 0.12 mV in the last
       100 ns and a 0.86 mV streak (design notes).
     - Row streak (a dark column beside 319 stepping ones, tt and ff_hot, CI run); the controls bench
       prints VBN's error at +500 ns (14-58 uV) and VBP's charge time from 0 V (7.4-7.9 us to 10 mV).
   * - A3
     - The RST driver needs both remedies (boost capacitor and clamp) over 0.7-1.3 pF row lines.
     - High
     - Done in R17; the driver redrawn as a 10 um strip keeps both (C_B as two 23.95 x 6.3 um halves).
     - Rows rsth_max_range and rsth_lift_range on the redrawn driver (signoff/rcb_rstdrv.toml, CI run):
       stress at most 4.976 V (ff -20 C, 0.7 pF), lift at least 0.849 V (ss 85 C, 1.3 pF).
   * - A4
     - CI over its budget with the array's rows.
     - Medium
     - Records outside CI (two-channel resolution, skew, crossings) stay make targets; the controls'
       devices cut from ~750 to 469. The array's channel runs still take ~10-19 CPU min each.
     - The CI section of doc/design-notes.md (the whole run's time and each bench's CPU time).
   * - R17
     - The RST lift held only for a 0.75-1.05 pF row line: 5.07 V on 0.7 pF at ff 85 C, 3.6 V, high MIM,
       and a 0.783 V lift on 1.1 pF at 3.0 V, low MIM (extracted driver).
     - High
     - Boost capacitor 17.6 um square (~0.64 pF), a diode-connected NMOS clamp of the boosted node to
       VDDA (W = 40, knee 1.00-1.28 V above VDDA), MPC W = 10 driven from LB so it refills B while D
       falls. The supported row line is 0.7-1.3 pF (224-416 columns). Cost: RSTH sags 59-93 mV in the
       200 ns pulse where the lift passes the knee.
     - Rows rsth_max_range (the largest difference between any two of the driver's nodes, B included)
       and rsth_lift_range in signoff/rcb_rstdrv.toml at 0.7 and 1.3 pF, ff 85 C and ff -20 C at 3.6 V,
       high MIM, and ss 85 C at 3.0 V, low MIM (CI run): stress at most 4.971 V (ff -20 C, 0.7 pF), lift at least 0.860 V (ss 85 C, 1.3 pF). Rows rsth_max and rsth_lift at 1 pF,
       five corners. Fault rst_boost_cap_small refreshed.
   * - R18
     - The bench photodiode made a dark signal: a dark row's FD step was 27-78 mV (its 1 fF node was
       charged from FD at each transfer), no truly dark row had been simulated, two identical channels
       differed by +-0.5 mV, and it had no full well.
     - Medium
     - A new bench photodiode (benches/rcb_ppd.spice): only the well's charge moves to FD, the electrons
       that the closing gate pushes back go into the well, a full well with spill over the transfer
       gate's own barrier, the light a current through the whole row. A metal1 bar on TX's gate between
       the PD and FD contacts of the drawn pixel (PD-FD coupling 0.077 to 0.048 fF in the column).
     - Rows ppd_dark_well, ppd_spill and ppd_full_well on the drawn pixel (signoff/rcb_pixel.toml, three
       corners, CI run): a dark transfer moves the well by at most 0.00016 fC, spill reaches FD at 0.982-0.995 times I/C_FD, full well 1.00-1.12 times 1.2 times a 500 mV step. Steps prints a dark row after a dark and after a lit row
       (0.23-1.68 mV after a dark row, 3.99-5.00 mV after a 500 mV row); ramp prints its dark row (3.97-4.96 mV on FD, 3.28-4.10 mV of CDS, after a 280 mV row). Record ``make ppd-record`` (two channels,
       tt): 0.022 mV. Every row reruns on it.
   * - R19
     - The settle figure hung on sub-ns TX skew: 190.9 ns on the settle deck against 203.3 ns on the model
       bench's own run at ss_hot, TX 0.7 ns apart; the column still slews when the boost ends.
     - Medium
     - The skew between decks was the sequencer bridge's clock sampling: a time point 10 ps after each
       rising clock edge (benches/rcb_top.spice), and the model's transistor run carries the settle
       bench's second channel as load. Ending the boost after the slew was not reached in three
       attempts (length, leg, taper; doc/design-notes.md): open. The model now carries the transfer
       gate's kick on FD, which TX's falling edge takes back as the boost ends.
     - Row boost_end_slew (open, -5.32 to -6.33 mV/ns at the five corners, CI run); record ``make skew-record``: up to 3.3 % for +-1 ns of TX (aim
       2 %, open); row model (1.2, 6.5, 1.2, 22.7 and 1.8 % at tt, fs_cold, sf_cold, ss_hot and ff_hot, CI run; open at ss_hot).
   * - R20
     - Slips: the column wire 800 um under a 3.2 mm comment; the noise notes' 32 parts called switches;
       a build folder in the layout PNG's title; a false CI-time row in signoff/pending.
     - Low
     - Wire of four 0.8 mm metal1 sections and 3.2 mm row lines; notes corrected; titles name the
       project's path only; the row removed, and each bench's CPU time recorded from an idle run.
     - tests/test_plots.py (no machine folder in a title); the CI section of doc/design-notes.md.
   * - R21
     - Documents held under fewer conditions than stated: the crossings on the array, INL and OUTR
       after dark rows, the first rows after power-up.
     - Low
     - Each statement narrowed where it stands.
     - Row crossings_settle_on_array in signoff/pending.
