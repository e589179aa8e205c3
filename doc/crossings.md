# RecolBoost at the crossings

Run: `make crossings` (signoff/crossings/recolboost-crossings.toml, the channel's configuration with seven
crossing corners added), 2026-12-24, on the sources of commit 9276fb2 (whose circuit, layout and benches
are those of the CI run of commit 6159c26: the bench photodiode, RST driver and bench clock-edge time
points of design review R17-R19), on the **extracted** column (Magic extraction with coupling
capacitance), outside CI, 1305 s on 8 cores. The figures are copied from that run's printout. The shifter
bench (ls) runs with VDDA at 3.6 V at every corner, its own worst case (R7). These are the single drawn
column's figures. On the array, the signal sample's settling after a dark row fails its 400 ns limit at
fs_hot_30 and is at the limit at ff_hot_hirc (signoff/pending gives the cause).

Crossings: ss_cold (ss, 3.0 V, -20 C, high R/C, VDL 1.62 V); ff_cold_36 (ff, 3.6 V, -20 C, low R/C,
VDL 1.98 V); ff_hot_30 (ff, 3.0 V, 85 C, low R/C, VDL 1.62 V); fs_hot_30 (fs, 3.0 V, 85 C, high R/C,
VDL 1.62 V); sf_hot (sf, 3.6 V, 85 C, low R/C, VDL 1.98 V); ff_hot_hirc (ff, 3.6 V, 85 C, high R/C: fast
transistors, slow passives); ss_hot_lorc (ss, 3.0 V, 85 C, low R/C: slow transistors, fast passives).

| crossing | ls delay ns | RSTH peak V | RST lift V | RST sag mV | steps worst ns | reset sample worst ns | dark after lit mV | cds gain | INL % | column floor V | top headroom V |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold | 2.44 | 4.184 | 1.171 | 10.7 | 236.4 | 243.5 | 3.91 | 0.794 | 0.080 | 0.844 | 0.619 |
| ff_cold_36 | 1.92 | 4.806 | 1.112 | 53.3 | 202.7 | 208.8 | 4.14 | 0.820 | 0.101 | 1.394 | 0.748 |
| ff_hot_30 | 2.38 | 4.002 | 0.906 | 61.6 | 276.5 | 282.9 | 5.13 | 0.792 | 0.140 | 1.012 | 0.761 |
| fs_hot_30 | 2.73 | 4.173 | 1.100 | 50.1 | 324.1 | 330.8 | 4.86 | 0.783 | 0.237 | 0.907 | 0.916 |
| sf_hot | 2.44 | 4.741 | 0.936 | 86.4 | 276.2 | 282.9 | 4.98 | 0.810 | 0.171 | 1.536 | 0.671 |
| ff_hot_hirc | 2.30 | 4.838 | 0.978 | 89.9 | 300.9 | 307.4 | 4.94 | 0.810 | 0.153 | 1.499 | 0.848 |
| ss_hot_lorc | 2.90 | 4.015 | 0.998 | 14.2 | 293.9 | 301.0 | 4.86 | 0.785 | 0.162 | 0.901 | 0.781 |

Limits: ls delay at most 5 ns; RSTH peak at most 5.0 V; RST lift at least 0.8 V; steps (signal and reset
sample) at most 400 ns; gain 0.5-1.0; INL at most 1.5 %; top headroom at least 0.2 V. Worst: steps 324.1 ns
and reset sample 330.8 ns (fs_hot_30), RST lift 0.906 V (ff_hot_30), RSTH peak 4.838 V (ff_hot_hirc), shifter
2.90 ns (ss_hot_lorc). The RST row line is the bench's 1 pF here; its 0.7-1.3 pF range is judged in
signoff/rcb_rstdrv.toml.

## Ramp with 30 seeds

`signoff sim signoff/crossings/recolboost-crossings.toml ramp --corner fs_cold,sf_cold` (mismatch, 30
fixed seeds at each corner, extracted, same run).

| corner | cds gain | INL % | column floor V | top headroom V |
|---|---|---|---|---|
| fs_cold, nominal | 0.793 | 0.141 | 0.770 | 0.832 |
| fs_cold, 30 seeds | 0.7921-0.7932 | 0.120-0.170 | 0.743-0.787 | 0.817-0.860 |
| sf_cold, nominal | 0.802 | 0.070 | 1.006 | 0.412 |
| sf_cold, 30 seeds | 0.8015-0.8025 | 0.063-0.095 | 0.978-1.023 | 0.396-0.440 |

Worst over the 60 seeds: INL 0.170 % (fs_cold), column floor 0.743 V (fs_cold), top headroom 0.396 V
(sf_cold).
