# RecolBoost

RecolBoost is the pixel-to-column readout channel of a capsule-endoscope image sensor on SKY130, arrayed
for 320 columns at the 10 um pixel pitch under 320 rows. Each column has a 4T pixel on a 2 pF column, a
long-channel NMOS column sink whose switched boost leg slews the column at the start of each sample and
then returns to a low nominal current, a CDS sample-and-hold on two 1 pF MIM caps and a differential PMOS
source-follower output pair into the ADC; each row has a bootstrapped RST driver and RST, TX and SEL level
shifters; the array has one bias and the BST, SHR and SHS shifters with their line drivers; a
SystemVerilog row sequencer runs it. It runs from 3.3 V (3.0-3.6 V) analog and 1.8 V (1.62-1.98 V)
logic, -20 to 85 C.

## Array organisation

```
                 160 odd columns' slices (rcb_slice, 20 um each) along the top edge
        +------------------------------------------------------------------------------+
 rcb_   |  rcb_pixel 10 x 10 um, 320 x 320; each column line runs on metal3 through    |
 rowdrv |  its pixels (2 pF with the 319 unselected select drains) to its slice;       |
 10 um  |  RST, TX and SEL of a row run across the array from its row driver          |
 a row  |                                                                              |
 (320,  +------------------------------------------------------------------------------+
 left   | 160 even columns' slices (rcb_slice: sink + boost leg + VBB decoupling,      |
 edge)  |  sample-and-hold, output pair; 20 x 311 um, tiling by abutment)              |
        +------------------------------------------------------------------------------+
 rcb_ctrl, placed once (187.8 x 124.8 um): bias (IREF 5 uA -> VBN, VBB, VBP), BST, SHR and SHS
 shifters with line drivers; along each edge VDDA, VSS, VBN, VBB, VBP, BST/BSTB, SHR/SHRB, SHS/SHSB
 run straight across the abutted slices (3.2 mm, 160 slices).
 rcb_seq (rtl/rcb_seq.sv, 1.8 V) drives the row drivers' and the controls' 1.8 V inputs.
```

| block | cells | drawn | pitch |
|---|---|---|---|
| rcb_slice | rcb_colsink, rcb_sh, rcb_outpair | 20.0 x 311.0 um; a tile of three passes DRC and LVS | 20 um (two pixel columns, even at the bottom edge, odd at the top) |
| rcb_rowdrv | rcb_ls x 3, rcb_rstdrv | 225.5 x 10.0 um; a tile of three rows passes DRC and LVS | 10 um a row |
| rcb_ctrl | rcb_bias, rcb_ls x 3, rcb_linedrv x 6 | 187.8 x 124.8 um | placed once |
| rcb_pixel | 4T pixel, its column-line segment | 10 x 10 um; a tile of three passes DRC and LVS | 10 um |

## Channel

```
 rcb_seq --RST TX SEL--> rcb_rowdrv: rcb_ls x3, rcb_rstdrv (RSTH ~ VDDA + 1 V) --row lines (3.2 mm)-->
 rcb_seq --BST SHR SHS--> rcb_ctrl: rcb_ls x3 -> rcb_linedrv x6 --BST/BSTB SHR/SHRB SHS/SHSB (3.2 mm)--+
                          rcb_ctrl: rcb_bias --VBN VBB VBP (3.2 mm)-------------------------------------+
   bench PPD --PD--> rcb_pixel --PIXCOL====== 2 pF column wire + 319 unselected SEL junctions =====COL  |
                     (RST TX SF SEL, FD)                                                           |    |
                     rcb_slice: rcb_colsink: Mnom 8 x 4/4 (8 uA) on VBN  <---------------------------+<-+
                                boost leg 16 x 1/0.8 (~32 uA), gate switched VBB/VSS by BST; 2.3 pF on VBB
                                rcb_sh: TG -> HR (1 pF MIM), TG -> HS (1 pF MIM)
                                rcb_outpair: PMOS followers HR -> OUTR, HS -> OUTS (1 pF ADC caps)
 CDS output = V(OUTR) - V(OUTS), read by the ADC 90 ns after SHS falls in each 2 us row.
```

## Results

Every transistor figure below is from the **extracted** blocks (Magic extraction of the drawn pixel,
slice, row driver and controls with coupling capacitance, the kit's buffers extracted too), simulated
in ngspice 45 with the SKY130 models as one column in its array: the row driver and the controls drive
3.2 mm lines that carry the other 319 columns (kit devices in the cells' sizes) to the column under test
at their far end (`benches/rcb_array.spice`). Model figures are from the Python channel model (`model/`),
whose parameters come from block simulations of the same blocks at each corner. Run: the whole
`.ci/run` in a fresh clone of commit ad5e707, 2026-12-24, with an empty HOME, on this 8-core machine with
nothing else running: 6486 s, exit 2. Its last lines: SIGNOFF PASS for nine of the ten block configurations
(`signoff/rcb_*.toml`), SIGNOFF OPEN for `signoff/rcb_ctrl.toml` (its VBB-loss row) and
SIGNOFF FAIL for `signoff/recolboost.toml`: every unmet row was on the pending list, but the fault
vbb_diode_wide could catch nothing while its row boost_ratio is open, and signoff asked for it on the
pending list, where it went after the run (not rerun). The channel is **not signed off**. The
noise is an estimate from `.noise` (ngspice has no periodic noise analysis).

| row | limit | tt | fs_cold | sf_cold | ss_hot | ff_hot | source |
|---|---|---|---|---|---|---|---|
| function (ramp.cds_gain, V/V) | 0.5-1.0 | 0.804 | 0.794 | 0.803 | 0.781 | 0.810 | extracted |
| settle (settle.settle_ns, 500 mV step) | <= 400 ns (stretch 300) | 312 | 314 | 301 | 390 | 323 | extracted |
| settle with boost held off (settle_noboost_ns) | - | 422 | 420 | 406 | 497 | 438 | extracted |
| boost_ratio | <= 0.6 at tt | **0.740 (open)** | (0.747) | (0.743) | (0.785) | (0.737) | extracted |
| inl (ramp.inl_pct, endpoint, after a lit row) | <= 1.5 % | 0.162 | 0.122 | 0.074 | 0.451 | 0.194 | extracted |
| noise (noise.noise_uv, estimate from .noise) | <= 300 uV (stretch 200) | 163.0 | - | - | - | - | extracted, estimate |
| offset (sigma of cds_offset_mv, 30 fixed seeds) | <= 4 mV | 2.34 | - | - | - | - | extracted |
| power (power.power_uw, 2 us row, three parts below) | <= 230 uW | 46.0 | - | - | - | - | extracted |
| model (model.settle_err_pct) | <= 15 % | **26.1** | **45.7** | **32.4** | **29.1** | **19.8** | model against extracted, open |
| seq_bench / seq_reset (failed checks / unknown outputs) | 0 / 0 | 0 / 0 | | | | | Icarus |
| seq_setup / seq_hold (slack, slow and fast, 5 % derate) | >= 0 ns | 1.461 / 0.270 | | | | | OpenROAD flow |
| seq_route (routing violations) | 0 | 0 | | | | | OpenROAD flow |
| project: any step 0-500 mV, signal sample (steps) | <= 400 ns | 321 | 316 | 305 | **400.03 (open)** | 333 | extracted |
| project: any step, reset sample | <= 400 ns | 256 | 242 | 227 | 337 | 276 | extracted |
| project: column slope when the boost ends (boost_end_slew) | >= -1 mV/ns | **-4.67** | **-4.89** | **-4.79** | **-4.20** | **-4.67** | extracted, open |
| project: streak (a dark column beside 319 stepping 500 mV after a lit row) | within +-0.5 mV | -0.012 | | | | -0.026 | extracted |
| project: boost steady state, worst settle over five boosting rows | <= 400 ns | 314 | | | 394 | 323 | extracted |
| project: boost steady state, VBB drift over four rows | within +-25 mV | -0.20 | | | -0.36 | -0.38 | extracted |
| project: top headroom VDDA - OUTR, after a lit row | >= 0.2 V | 0.669 | 0.723 | 0.373 | 0.659 | 0.830 | extracted |
| project: RST row line peak (rsth_max, 1 pF) | <= 5.0 V | 4.49 | 4.18 | 4.15 | 4.17 | 4.75 | extracted |
| project: RST lift above VDDA (rsth_lift, 1 pF) | >= 0.8 V | 1.103 | 1.175 | 1.023 | 1.079 | 0.970 | extracted |
| project: shifter delay at fs_cold, VDDA 3.6 V | <= 5 ns | | 2.37 | | | | extracted |
| project: settle bench FD step (fd_step) | 475-525 mV | 499 | 498 | 505 | 499 | 504 | extracted |
| project: model bench FD step (model_fd_step) | 475-525 mV | 499 | 498 | 504 | 499 | 504 | extracted |
| project: power-up rows until every control follows / undefined / idle-wrong controls | <= 1 / 0 / 0 | 0/0/0 | 0/0/0 | 0/0/0 | 0/0/0 | 0/0/0 | extracted |
| slice: width from its GDS (slice_width) | <= 20 um | 20.0 | | | | | drawn |
| slice tile: neighbour crosstalk (xtalk) | within +-0.5 mV | -0.013 | | | | -0.014 | extracted |
| controls: VBB loss at the far slice (ctrl_vbb_loss) | <= 25 mV | **34.7** | **29.8** | | | **39.5** | extracted, open |

Power per column at tt (power bench, each part from its own supply branch): the column's pixel and
slice 42.52 uW, 1/320 of the array controls 3.44 uW (the controls draw 1099 uW), 1/320 of the row
driver 0.08 uW (25.7 uW while its row is read): 46.04 uW. Across each edge's lines the far slice's sink
carries 5-6.5 % less than the near one (7.77 against 8.22 uA at tt, the VSS rail and VBN line between
them) and its CDS gain differs by -0.6 to +0.9 % (ramp, the near and far replica columns).

The RST driver alone (`signoff/rcb_rstdrv.toml`, same run, the driver redrawn as a 10 um strip) holds
the row-line range of 0.7-1.3 pF: the largest voltage between any two of its nodes is at most 4.976 V
(ff, -20 C, 3.6 V, high MIM, 0.7 pF) and the lift at least 0.849 V (ss, 85 C, 3.0 V, low MIM, 1.3 pF).
The row driver (`signoff/rcb_rowdrv.toml`): lift 0.971-1.169 V, peak 4.17-4.75 V, TX and SEL shifter
delays 2.20-2.63 ns. The slice's own VBB decoupling holds the droop at a boost edge to 13.3-15.0 mV
(`signoff/rcb_colsink.toml`). A truly dark row's FD step is 0.22-0.41 mV after a dark row and 2.9-3.8
mV after a 500 mV row (steps; the transfer gate's charge, see the datasheet).

Model predictions, from the same run: shortest row time 910-1130 ns, full-scale INL over 51 steps
0.19-0.71 %, frame noise 1.65-1.68 mV rms (temporal 131-167 uV, column FPN from the output pair
~1.66 mV). The model does not carry the other columns' kick on VBN and is 20-46 % fast against the
transistors on the array (open). The crossings record (`doc/crossings.md`) and the other records are
those of the single drawn column; their decks follow the array's harness but were not rerun on it.

Planted faults, each a patch applied to a copy: the VBB diode's fingers drawn four times too wide (caught
by boost_ratio, which is also open without it), the RST driver's boost capacitor drawn too small (caught
by rsth_lift), a missing via on VBP and one on the VBB decoupling's gate in the slice's layout (both
caught by LVS, signoff/rcb_slice.toml), and bit 4 of boost_len ignored by the sequencer (caught by
seq_bench). A sixth, the FD capacitor left out (caught by model_fd_step), is planted at release only,
because its row runs the model bench at five corners.

`signoff/pending` lists what is not met or not built: on the array, the boost ratio and the worst step at
ss_hot (the other columns' kick on VBN), the column still slewing when the boost ends, the model against
the transistors, and the controls' VBB loss at the far slice; the CI time over its 30-minute aim; the
records not rerun on the array; the array not assembled as one top level; and the two-row shared pixel
(later work in the specification).

## Use

The project needs `signoff` (the sign-off command on this machine's PATH; `signoff help`), ngspice 45 with
d_cosim, Icarus Verilog, Magic, Netgen, KLayout, OpenROAD-flow-scripts under `$FLOW_HOME` (with its
OpenROAD and Yosys), Python 3 and the SKY130 kit under `$PDK_ROOT`. Only a
last line of **SIGNOFF PASS** from `signoff run` is signed off; SIGNOFF OPEN means that everything that
failed is on the pending list, which is not a sign-off.

Set up and run the channel at the typical corner (builds the sequencer for d_cosim and the layout, then
runs the ramp, settle and model benches on the array into `build/sim`):

    python3 -m pip install -r requirements.txt && make setup layout sim

Run the tests (pytest on the measurement code, the model and the sequencer's scripts, then `signoff run`
on every configuration in `signoff/`):

    make test

After `make test`, `make plots` redraws the datasheet's plots in `doc/` from the benches' output.
Records outside CI: `make records` (sink current against boost length, solver tolerance), `make
skew-record` (settling against TX skew), `make ppd-record` (two channels on the bench photodiode) and
`make crossings` (the crossings of the ranges).

## Layout of the repository

`cells/` leaf cells, the array's blocks (rcb_slice, rcb_rowdrv, rcb_ctrl) and rcb_column, the level
above them · `layout/` Magic scripts of the leaves, blocks and tiles (`layout/build.tcl` draws them all) ·
`benches/` ngspice decks and bench-only parts (photodiode model, the array's lines and the other
columns, sequencer co-simulation wrapper), `benches/records/` the record decks · `rtl/` sequencer · `tb/` its Icarus
testbench and reset test · `flow/` its OpenROAD flow script · `model/` the channel model and its bench ·
`recolboost/` measurement code the benches call, and the plot script · `tests/` pytest, `tests/cases/`,
`tests/faults/` · `signoff/` configurations, locked limits, pending list, crossings and records · `doc/`
datasheet, design notes, review table, crossings, plots.
