# RecolBoost at the crossings

Run: `make crossings` (signoff/crossings/recolboost-crossings.toml, the channel's configuration with seven
crossing corners added), 2026-12-23, on the sources of commit ac8fb38 (whose circuit, layout and ramp,
steps, ls and rstdrv benches are those of the CI run of commit e2130a4), on the **extracted** column
(Magic extraction with coupling capacitance), outside CI. The figures are copied from that run's printout. The shifter bench (ls) runs
with VDDA at 3.6 V at every corner, its own worst case (R7). Every row held at every crossing; no block
stopped working. Not rerun after the bench photodiode, RST driver and boost-timing changes of the
fourth pass (design review R17-R19) unless a section below says so.

Crossings: ss_cold (ss, 3.0 V, -20 C, high R/C, VDL 1.62 V); ff_cold_36 (ff, 3.6 V, -20 C, low R/C,
VDL 1.98 V); ff_hot_30 (ff, 3.0 V, 85 C, low R/C, VDL 1.62 V); fs_hot_30 (fs, 3.0 V, 85 C, high R/C,
VDL 1.62 V); sf_hot (sf, 3.6 V, 85 C, low R/C, VDL 1.98 V); ff_hot_hirc (ff, 3.6 V, 85 C, high R/C: fast
transistors, slow passives); ss_hot_lorc (ss, 3.0 V, 85 C, low R/C: slow transistors, fast passives).

| crossing | ls delay ns | RSTH peak V | RST lift V | steps worst ns | reset sample worst ns | cds gain | INL % | column floor V | top headroom V |
|---|---|---|---|---|---|---|---|---|---|
| ss_cold | 2.44 | 4.001 | 1.000 | 215.8 | 224.5 | 0.793 | 0.189 | 0.748 | 0.739 |
| ff_cold_36 | 1.92 | 4.605 | 1.004 | 191.2 | 198.8 | 0.818 | 0.161 | 1.279 | 0.861 |
| ff_hot_30 | 2.38 | 3.837 | 0.836 | 260.3 | 268.2 | 0.792 | 0.105 | 0.949 | 0.845 |
| fs_hot_30 | 2.73 | 3.997 | 0.995 | 296.3 | 305.3 | 0.784 | 0.070 | 0.833 | 1.010 |
| sf_hot | 2.44 | 4.603 | 1.002 | 261.0 | 270.9 | 0.811 | 0.091 | 1.500 | 0.702 |
| ff_hot_hirc | 2.30 | 4.790 | 1.189 | 283.2 | 295.5 | 0.810 | 0.146 | 1.555 | 0.795 |
| ss_hot_lorc | 2.90 | 3.841 | 0.839 | 272.7 | 282.2 | 0.785 | 0.132 | 0.811 | 0.895 |

Limits: ls delay at most 5 ns; RSTH peak at most 5.0 V; RST lift at least 0.8 V; steps (signal and reset
sample) at most 400 ns; gain 0.5-1.0; INL at most 1.5 %; top headroom at least 0.2 V. Worst: steps 296.3 ns
and reset sample 305.3 ns (fs_hot_30), RST lift 0.836 V (ff_hot_30), RSTH peak 4.790 V (ff_hot_hirc), shifter
2.90 ns (ss_hot_lorc).

## Ramp with 30 seeds

`signoff sim signoff/crossings/recolboost-crossings.toml ramp --corner fs_cold,sf_cold` (mismatch, 30
fixed seeds at each corner, extracted).

| corner | cds gain | INL % | column floor V | top headroom V |
|---|---|---|---|---|
| fs_cold, nominal | 0.790 | 0.223 | 0.678 | 0.954 |
| fs_cold, 30 seeds | 0.7895-0.7904 | 0.211-0.234 | 0.662-0.693 | 0.937-0.970 |
| sf_cold, nominal | 0.802 | 0.128 | 0.956 | 0.477 |
| sf_cold, 30 seeds | 0.8014-0.8020 | 0.114-0.140 | 0.935-0.965 | 0.459-0.492 |

Worst over the 60 seeds: INL 0.234 % (fs_cold), column floor 0.662 V (fs_cold), top headroom 0.459 V
(sf_cold). The CDS of each ramp step spreads by sigma 2.0-2.5 mV across the seeds.
