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

RESULTS_SECTION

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
