# RecolBoost

RecolBoost is the pixel-to-column readout channel of a capsule-endoscope image sensor on SKY130: a 4T
pixel on a 2 pF column, a long-channel NMOS column sink whose switched boost leg slews the column at the
start of each sample and then returns to a low nominal current, a CDS sample-and-hold on two 1 pF MIM
caps, a differential PMOS source-follower output pair into the ADC, 1.8-to-3.3 V level shifters, a
bootstrapped RST row driver, and a SystemVerilog row sequencer. It runs from 3.3 V (3.0-3.6 V) analog and
1.8 V (1.62-1.98 V) logic, -20 to 85 C. The column is drawn whole (99.8 x 213.4 um, `doc/layout_column.png`).

## Block diagram

```
 rcb_seq (rtl/rcb_seq.sv, 1.8 V) --RST TX SEL BST SHR SHS--> rcb_ls x6 (1.8 -> 3.3 V, OUT and OUTB)
                                          | RST -> rcb_rstdrv (RSTH ~ VDDA + 1 V) | TX, SEL (row lines) | BST, SHR/SHS
   bench PPD --PD--> rcb_pixel --PIXCOL====== 2 pF column wire + 319 unselected SEL junctions ======COL
                     (RST TX SF SEL, FD 23 fF)                                                  |
   IREF (bench, 5 uA) --> rcb_bias --VBN--> rcb_colsink: Mnom 8 x 4/4 (8 uA) on VBN  <-----------+
                                   --VBB--> boost leg 16 x 1/0.8 (~32 uA), gate switched VBB/VSS by BST
                                   --VBP--> rcb_outpair                                         |
                                            rcb_sh: TG -> HR (1 pF MIM), TG -> HS (1 pF MIM) <---+
                                            rcb_outpair: PMOS followers HR -> OUTR, HS -> OUTS (1 pF ADC caps)
 CDS output = V(OUTR) - V(OUTS), read by the ADC 90 ns after SHS falls in each 2 us row.
```

One block a file in `cells/` (hand-written SPICE, the reason for each size beside the device);
`cells/rcb_column.spice` only instantiates them; `layout/` draws each leaf and places them. Pins, row
timing and sizes: `doc/datasheet.md`.

## Results

Every transistor figure below is from the **extracted** column (Magic extraction of the drawn layout
with coupling capacitance; the kit's buffers extracted too), ngspice 45 with the SKY130 models; model
figures are from the Python channel model (`model/`), whose parameters come from block simulations of
the same extracted column at each corner. Run: the whole `.ci/run` in a fresh clone of commit 6159c26,
2026-12-24, with an empty HOME, on an idle 8-core machine: 873 s (a second such run, of commit 6fb695d,
which changes only documents, test helpers and .ci/run's HOME, took 1024 s and gave the same figures). Its
last lines: SIGNOFF PASS for each
of the eight leaf and column configurations (`signoff/rcb_*.toml`) and SIGNOFF OPEN for
`signoff/recolboost.toml`: every row met except the two on the pending list (model at ss_hot,
boost_end_slew), so the channel is **not signed off**. The noise is an estimate from `.noise` (ngspice
has no periodic noise analysis). Every row runs on the bench photodiode of R18 (`doc/design_review.rst`).

| row | limit | tt | fs_cold | sf_cold | ss_hot | ff_hot | source |
|---|---|---|---|---|---|---|---|
| function (ramp.cds_gain, V/V) | 0.5-1.0 | 0.804 | 0.793 | 0.802 | 0.783 | 0.810 | extracted |
| settle (settle.settle_ns, 500 mV step) | <= 400 ns (stretch 300) | 180 | 227 | 194 | 213 | 214 | extracted |
| settle with boost held off (settle_noboost_ns) | - | 367 | 356 | 344 | 429 | 380 | extracted |
| boost_ratio | <= 0.6 at tt | 0.491 | (0.639) | (0.565) | (0.497) | (0.564) | extracted |
| inl (ramp.inl_pct, endpoint) | <= 1.5 % | 0.118 | 0.141 | 0.070 | 0.305 | 0.136 | extracted |
| noise (noise.noise_uv, estimate from .noise) | <= 300 uV (stretch 200) | 165.9 | - | - | - | - | extracted, estimate |
| offset (sigma of cds_offset_mv, 30 fixed seeds) | <= 4 mV | 1.87 | - | - | - | - | extracted |
| power (power.power_uw, 2 us row) | <= 230 uW | 100.7 | - | - | - | - | extracted |
| model (model.settle_err_pct) | <= 15 % | 1.2 | 6.5 | 1.2 | **22.7 (open)** | 1.8 | model against extracted |
| seq_bench / seq_reset (failed checks / unknown outputs) | 0 / 0 | 0 / 0 | | | | | Icarus |
| seq_setup / seq_hold (slack, slow and fast, 5 % derate) | >= 0 ns | 1.461 / 0.270 | | | | | OpenROAD flow |
| seq_route (routing violations) | 0 | 0 | | | | | OpenROAD flow |
| project: any step 0-500 mV, signal sample (steps) | <= 400 ns | 254 | 232 | 228 | 331 | 274 | extracted |
| project: any step, reset sample | <= 400 ns | 261 | 239 | 234 | 337 | 281 | extracted |
| project: column slope when the boost ends (boost_end_slew) | >= -1 mV/ns | **-6.19** | **-6.12** | **-6.33** | **-5.32** | **-6.17** | extracted, open |
| project: top headroom VDDA - OUTR | >= 0.2 V | 0.722 | 0.832 | 0.412 | 0.717 | 0.868 | extracted |
| project: RST row line peak (rsth_max, 1 pF) | <= 5.0 V | 4.50 | 4.18 | 4.15 | 4.17 | 4.76 | extracted |
| project: RST lift above VDDA (rsth_lift, 1 pF) | >= 0.8 V | 1.099 | 1.178 | 1.029 | 1.070 | 0.970 | extracted |
| project: shifter delay at fs_cold, VDDA 3.6 V | <= 5 ns | | 2.29 | | | | extracted |
| project: settle bench FD step (fd_step) | 475-525 mV | 499 | 492 | 503 | 496 | 504 | extracted |
| project: model bench FD step (model_fd_step) | 475-525 mV | 499 | 491 | 503 | 496 | 504 | extracted |
| project: power-up rows to valid / undefined / idle-wrong controls | <= 1 / 0 / 0 | 0/0/0 | 0/0/0 | 0/0/0 | 0/0/0 | 0/0/0 | extracted |

The RST driver alone (`signoff/rcb_rstdrv.toml`, same run) holds the row-line range of 0.7-1.3 pF: the
largest voltage between any two of its nodes is at most 4.971 V (ff, -20 C, 3.6 V, high MIM, 0.7 pF) and
the lift at least 0.860 V (ss, 85 C, 3.0 V, low MIM, 1.3 pF). The bench photodiode on the drawn pixel
(`signoff/rcb_pixel.toml`): a dark transfer moves the well's charge by at most 0.00016 fC, spill past the
full well reaches FD at 0.98-0.99 times the light's rate, and the full well is 1.00-1.12 times 1.2 times
a 500 mV step's charge. A truly dark row's FD step is 0.23-1.68 mV after a dark row and 4.0-5.0 mV after a
500 mV row (steps; the transfer gate's charge, see the datasheet).

Model predictions, from the same run: shortest row time 860-1080 ns (1080 ns at ss_hot), full-scale
INL over 51 steps 0.15-0.56 %, frame noise 1.65-1.68 mV rms (temporal 135-171 uV, column FPN from the
output pair ~1.66 mV). The datasheet has them per corner. At the seven crossings of the ranges and with
30 seeds at fs_cold and sf_cold every row holds (`make crossings` on commit 9276fb2, extracted, outside
CI: worst step 324 ns and RSTH peak 4.838 V; `doc/crossings.md`).

Planted faults, each a patch applied to a copy: the VBB diode drawn four times too wide (caught by
boost_ratio), the RST driver's boost capacitor drawn too small (caught by rsth_lift), a missing via on
VBP in the column's layout (caught by LVS), and bit 4 of boost_len ignored by the sequencer (caught by
seq_bench). A fifth, the FD capacitor left out (caught by model_fd_step), is planted at release only,
because its row runs the model bench at five corners.

`signoff/pending` lists what is not met or not built: the model's settling error at ss_hot, the column
still slewing when the boost ends (boost_end_slew) and the TX-skew record (up to 3.3 % for +-1 ns; these
two are review R19, open after three attempts each), the array organisation (review R16, the next step),
and the two-row shared pixel (later work in the specification).

## Use

The project needs `signoff` (the sign-off command on this machine's PATH; `signoff help`), ngspice 45 with
d_cosim, Icarus Verilog, Magic, Netgen, KLayout, OpenROAD-flow-scripts under `$FLOW_HOME` (with its
OpenROAD and Yosys), Python 3 and the SKY130 kit under `$PDK_ROOT`. Only a
last line of **SIGNOFF PASS** from `signoff run` is signed off; SIGNOFF OPEN means that everything that
failed is on the pending list, which is not a sign-off.

Set up and run the channel at the typical corner (builds the sequencer for d_cosim and the layout, then
runs the ramp, settle and model benches into `build/sim`):

    python3 -m pip install -r requirements.txt && make setup layout sim

Run the tests (pytest on the measurement code, the model and the sequencer's scripts, then `signoff run`
on every configuration in `signoff/`):

    make test

After `make test`, `make plots` redraws the datasheet's plots in `doc/` from the benches' output.
Records outside CI: `make records` (sink current against boost length, solver tolerance), `make
skew-record` (settling against TX skew), `make ppd-record` (two channels on the bench photodiode) and
`make crossings` (the crossings of the ranges).

## Layout of the repository

`cells/` leaf cells and rcb_column · `layout/` Magic scripts of the leaves and the column ·
`benches/` ngspice decks and bench-only parts (photodiode model, column and row-line loads, sequencer
co-simulation wrapper), `benches/records/` the record decks · `rtl/` sequencer · `tb/` its Icarus
testbench and reset test · `flow/` its OpenROAD flow script · `model/` the channel model and its bench ·
`recolboost/` measurement code the benches call, and the plot script · `tests/` pytest, `tests/cases/`,
`tests/faults/` · `signoff/` configurations, locked limits, pending list, crossings and records · `doc/`
datasheet, design notes, review table, crossings, plots.
