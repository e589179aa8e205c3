# RecolBoost review table

The design review of the plan found R1-R8 (architecture and design review documents of the project's
specification set, "design review of the plan"). Each row names the test or run that answers it here and
its status. Figures are schematic simulations; each names its bench and corner. A second review of the
plan added two cases (doc/design_review.rst).

| ID | finding | test or run that answers it | status |
|---|---|---|---|
| R1 | boost leg kicked the shared bias line VBN | Mbst short-L on its own line VBB, gate switched VBB/VSS; Mnom alone on a 1:1 VBN master. The settle bench prints vbn_excursion_mv and vbb_excursion_mv; rows settle and boost_ratio | built; vbn_excursion_mv 0.74-1.08, vbb_excursion_mv 61-64 (settle, all four corners, CI run). I(Mnom) at both sampling edges: 5.047 uA at the SHR edge and 5.030 uA at the SHS edge with boost_len 6, the same to 0.1 nA with boost off (settle, tt, the `make sim` run); boost_len 31 is not run yet (open) |
| R2 | no headroom at fs_cold | bootstrapped RST driver rcb_rstdrv; ramp prints col_min_v; rows function and inl at fs_cold; project rows rsth_max and rsth_lift at every corner | built; col_min_v 0.83 V at fs_cold with the driver, 0.29 V with a plain RST (ramp, fs_cold, design notes); rsth_max 3.99-4.58 V, rsth_lift 0.98-1.00 V (rstdrv, four corners, CI run). The crossings (ss_cold, fs_cold ramp with 30 seeds) are not run yet (open) |
| R3 | boost benefit budgeted wrong | TX 60 ns; settle prints settle_ns and settle_noboost_ns from TX rising; row boost_ratio | built; settle_ns 253, settle_noboost_ns 579, boost_ratio 0.436 (settle, tt, CI run) |
| R4 | reset sample's settling unmeasured | settle prints hr_residual_mv; pytest of the residual measurement on exponentials (tests/test_measure.py) | built; hr_residual_mv -0.31 to +0.49 over the four corners (settle, CI run) |
| R5 | model's tau and beta | Python model integrating C dV/dt = I_SF - I_sink; row model at every corner | not built (pending: model) |
| R6 | solver tolerance coarser than the 1 mV band | settle deck: reltol 1e-5, 1 ns maximum step; pytest on a known exponential at uneven steps; one run with reltol cut tenfold | built; both runs with reltol 1e-6 (settle, tt) stopped on "timestep too small" (at 67 ns, then at 347 ns); the record is open (pending r6_reltol), see design notes |
| R7 | level shifter's worst case in no corner | long-L loads; project row ls_delay_worst (fs_cold, at vdd = 3.6) | built; ls_delay_ns 1.86 at fs_cold with VDDA 3.6 V (ls, CI run); 1.91 ns at the sf_cold crossing 3.0 V / 1.98 V (ls, run once) |
| R8 | power-up judged by a simulator artefact | separate powerup bench, latches started both ways, both supply orders; the ramp discards its first row | built; rows_to_valid 0, undefined_controls 0, idle_wrong_controls 0 at the four corners (powerup, CI run). The VDL-first cases set the latch from the input as VDDA rises, so only the VDDA-first pair tests a latch started both ways |
