# RecolBoost

RecolBoost is the pixel-to-column readout channel of a capsule-endoscope image sensor on SKY130: a 4T
pixel on a 2 pF column, a long-channel NMOS column sink whose switched boost leg slews the column at the
start of each sample and then returns to a low nominal current, a CDS sample-and-hold on two 1 pF MIM
caps, a differential PMOS source-follower output pair into the ADC, 1.8-to-3.3 V level shifters, a
bootstrapped RST row driver, and a SystemVerilog row sequencer. It runs from 3.3 V (3.0-3.6 V) analog and
1.8 V (1.62-1.98 V) logic, -20 to 85 C.

## Block diagram

```
 rcb_seq (rtl/rcb_seq.sv, 1.8 V) --RST TX SEL BST SHR SHS--> rcb_ls x6 (1.8 -> 3.3 V, OUT and OUTB)
                                          | RST -> rcb_rstdrv (RSTH ~ VDDA + 1 V) | TX, SEL (row lines) | BST, SHR/SHS
   bench PPD --PD--> rcb_pixel --PIXCOL====== 2 pF column wire + 319 unselected SEL junctions ======COL
                     (RST TX SF SEL, FD)                                                        |
   IREF (bench, 5 uA) --> rcb_bias --VBN--> rcb_colsink: Mnom (20/4) on VBN  <------------------+
                                   --VBB--> boost leg Mbst (15/0.8), gate switched VBB/VSS by BST
                                   --VBP--> rcb_outpair                                         |
                                            rcb_sh: TG -> HR (1 pF MIM), TG -> HS (1 pF MIM) <---+
                                            rcb_outpair: PMOS followers HR -> OUTR, HS -> OUTS (1 pF ADC caps)
 CDS output = V(OUTR) - V(OUTS), read by the ADC at 1.99 us of each 2 us row.
```

One block a file in `cells/` (hand-written SPICE, the reason for each size beside the device);
`cells/rcb_column.spice` only instantiates them. Row timing, ports and budgets: `docs/datasheet.md`.

## Results

All figures are **schematic** simulations (ngspice 45 with the SKY130 models, through `signoff sim` or
`signoff run`); nothing is extracted yet (the layout is not drawn). The run that made each figure is named.
The noise is an estimate from `.noise` (ngspice has no periodic noise analysis), as the method in
`benches/noise.sp` says.

Run: the whole `signoff run signoff/recolboost.toml` of `.ci/run` in a fresh clone, 2026-12-22
(verdict SIGNOFF OPEN: every transistor row met; the rows of parts not built yet are open, see below).

| row | limit | tt | fs_cold | ss_hot | ff_hot | source |
|---|---|---|---|---|---|---|
| function (ramp.cds_gain, V/V) | 0.5-1.0 | 0.840 | 0.836 | 0.813 | 0.843 | schematic |
| settle (settle.settle_ns, 500 mV step) | <= 400 ns (stretch 300) | 253 | 224 | 338 | 333 | schematic |
| settle with boost held off (settle_noboost_ns) | - | 579 | 569 | 671 | 595 | schematic |
| boost_ratio | <= 0.6 at tt | 0.436 | (0.394) | (0.504) | (0.560) | schematic |
| inl (ramp.inl_pct, endpoint) | <= 1.5 % | 0.28 | 0.06 | 0.50 | 0.39 | schematic |
| noise (noise.noise_uv, estimate from .noise) | <= 300 uV (stretch 200) | 241 | - | - | - | schematic, estimate |
| offset (sigma of cds_offset_mv, 30 fixed seeds) | <= 4 mV | 3.28 | - | - | - | schematic |
| power (power.power_uw, 2 us row) | <= 230 uW | 95.7 | - | - | - | schematic |
| model settling error | <= 15 % | not built | | | | - |
| sequencer bench, reset test, flow slack and routing | 0 failures, >= 0 ns | not built | | | | - |
| project: RST row line peak (rsth_max) | <= 5.0 V | 4.30 | 3.99 | 3.99 | 4.58 | schematic |
| project: RST lift above VDDA (rsth_lift) | >= 0.8 V | 1.00 | 0.99 | 0.99 | 0.98 | schematic |
| project: shifter delay at fs_cold, VDDA 3.6 V (R7) | <= 5 ns | | 1.86 | | | schematic |
| project: settle bench FD step (fd_step) | 475-525 mV | 498 | 493 | 499 | 507 | schematic |
| project: power-up rows to valid / undefined / idle-wrong controls (R8) | <= 1 / 0 / 0 | 0/0/0 | 0/0/0 | 0/0/0 | 0/0/0 | schematic |
| column floor (ramp.col_min_v) | - | 1.30 V | 0.83 V | 1.06 V | 1.65 V | schematic |

Noise parts (tt): column through the CDS filter 209 uV (mostly the pixel follower's 1/f), hold caps'
kT/C 91 uV, select device 16 uV, output pair 78 uV.

Open items, each with its reason and best figure, are in `signoff/pending`.

## Use

The project needs `signoff` (the sign-off command on this machine's PATH; `signoff help`), ngspice 45 with
d_cosim, Icarus Verilog, Python 3 and the SKY130 kit under `$PDK_ROOT`. Only a last line of
**SIGNOFF PASS** from `signoff run` is signed off; SIGNOFF OPEN means that everything that failed is on the
pending list.

Set up and run the channel at the typical corner (builds the sequencer for d_cosim, runs the ramp and
settle benches, writes `docs/ramp_tt.png` and `docs/settle_tt.png`):

    python3 -m pip install -r requirements.txt && make setup sim

Run the tests (pytest on the measurement code, then `signoff run` on every configuration in `signoff/`):

    make test

## Layout of the repository

`cells/` leaf cells and rcb_column · `benches/` ngspice decks and bench-only parts (photodiode model,
column and row-line loads, sequencer co-simulation wrapper) · `rtl/` sequencer · `recolboost/`
measurement code the benches call · `tests/` pytest, `tests/cases/`, `tests/faults/` · `signoff/`
configuration, locked limits, pending list · `docs/` datasheet, design notes, review table, plots.
