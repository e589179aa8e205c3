# RecolBoost review table

The design review of the plan found R1-R8 (architecture and design review documents of the project's
specification set, "design review of the plan"). Each row names the test or run that answers it here and
its status. Figures are schematic simulations; each names its bench and corner. A second review of the
plan added two cases (doc/design_review.rst).

| ID | finding | test or run that answers it | status |
|---|---|---|---|
| R1 | boost leg kicked the shared bias line VBN | Mbst short-L on its own line VBB, gate switched VBB/VSS; Mnom alone on a 1:1 VBN master. The settle bench prints vbn_excursion_mv and vbb_excursion_mv; rows settle and boost_ratio | built; FIG_R1. I(Mnom) at both sampling edges for boost_len 0, 6 and 31 is not printed yet (open) |
| R2 | no headroom at fs_cold | bootstrapped RST driver rcb_rstdrv; ramp prints col_min_v; rows function and inl at fs_cold; project rows rsth_max and rsth_lift at every corner | built; FIG_R2. The crossings (ss_cold, fs_cold ramp with 30 seeds) are not run yet (open) |
| R3 | boost benefit budgeted wrong | TX 60 ns; settle prints settle_ns and settle_noboost_ns from TX rising; row boost_ratio | built; FIG_R3 |
| R4 | reset sample's settling unmeasured | settle prints hr_residual_mv; pytest of the residual measurement on exponentials (tests/test_measure.py) | built; FIG_R4 |
| R5 | model's tau and beta | Python model integrating C dV/dt = I_SF - I_sink; row model at every corner | not built (pending: model) |
| R6 | solver tolerance coarser than the 1 mV band | settle deck: reltol 1e-5, 1 ns maximum step; pytest on a known exponential at uneven steps; one run with reltol cut tenfold | built; FIG_R6 |
| R7 | level shifter's worst case in no corner | long-L loads; project row ls_delay_worst (fs_cold, at vdd = 3.6) | built; FIG_R7 |
| R8 | power-up judged by a simulator artefact | separate powerup bench, latches started both ways, both supply orders; the ramp discards its first row | FIG_R8 |
