# RecolBoost datasheet

RecolBoost reads one pixel per row onto its column and hands the ADC a correlated double sample. It is
the pixel-to-column channel of a capsule-endoscope image sensor on SKY130, arrayed for 320 columns at the
10 um pixel pitch under 320 rows, built from g5v0d10v5 devices at 3.3 V (01v8 devices only on the 1.8 V
side of the level shifters and in the slices' VBB decoupling). Each column holds a 4T pixel on a 2 pF
column wire and a slice at the column pitch: a long-channel NMOS column sink with a switched boost leg, a
CDS sample-and-hold on two 1 pF MIM capacitors and a PMOS source-follower output pair into the ADC's 1 pF
sampling capacitors. Each row has a bootstrapped RST driver and three 1.8-to-3.3 V level shifters; the
array has one bias and the BST, SHR and SHS shifters with their line drivers. A SystemVerilog row
sequencer on sky130_fd_sc_hd at 1.8 V makes the six controls.

Every figure names its source. **Extracted** is the drawn blocks (Magic extraction with coupling
capacitance) simulated in ngspice 45 with the SKY130 models, joined by the array's lines as bench loads;
**model** is the Python channel model (`model/`), whose parameters come from block simulations of the
same extracted blocks at the same corner; **schematic** is the cells' SPICE. Unless a line says
otherwise, the run is the whole `.ci/run` in a fresh clone of commit ad5e707, 2026-12-24 (the "CI
run"). The channel is **not signed off**: that run ended SIGNOFF FAIL (exit 2) on the VBB-diode fault,
which can catch nothing while boost_ratio is open, and otherwise with the rows on the pending list
(signoff/pending) unmet.

## Normal operation

You clock the sequencer at 100 MHz; a row is 200 cycles (2 us). In each row the sequencer selects the
pixel, resets its floating diffusion (FD) through the bootstrapped RST line, samples the reset level on
HR, transfers the photodiode's charge with TX and samples the signal level on HS. The ADC reads
OUTR - OUTS 90 ns after SHS falls; this difference is the CDS output, about 0.80 times the FD step.

The column sink carries 8 uA. At the start of each sample the boost leg adds about 32 uA for
`boost_len` clock cycles, so the column slews most of a 500 mV step within the 60 ns transfer pulse; the
boost then turns off and the column settles, and is sampled, at the low nominal current. You set the boost
length on the sequencer's `boost_len[4:0]` pins; 0 turns the boost off, and every figure here is for 6
(the boost ends with TX). At that length the column is still falling 4.2-4.9 mV/ns when the boost ends
(on the array), and the nominal sink finishes the slew; a longer boost would take the column toward its boosted level, ~0.3 V
below the final one, and settle slower (design notes, R19). So the settling figure moves with the skew
between TX at the pixel and BST at the sink: by up to 3.3 % for +-1 ns on the single drawn column
(record, below; not rerun on the array). In the array the other columns, which fall with the column
read, kick VBN through their sinks' drain overlap (~10 mV at the far slice), so the nominal sink finishes
the slew and the tail on a lowered current: settling takes ~310-390 ns and the boost ratio is ~0.74.

The array controls' bias takes a 5 uA reference current (IREF) from your reference and multiplies it
for the array (VBN 160 uA, VBB 100 uA, VBP 32 uA); its 1/320 share counts in each column's power.

## Array organisation

320 columns at the 10 um pixel pitch under 320 rows. Even columns are read at the bottom edge of the pixel
array and odd ones at the top, so each edge holds 160 slices at a 20 um pitch, abutted. Each row's driver
sits at the left edge at the 10 um row pitch; the controls are placed once. Along each edge VDDA, VSS,
VBN, VBB, VBP, BST/BSTB, SHR/SHRB and SHS/SHSB run straight across the abutted slices.

| block | drawn (um) | contents |
|---|---|---|
| rcb_slice | 20.0 x 311.0 | rcb_colsink (sink, boost leg, gate switches, 2.3 pF VBB decoupling), rcb_sh, rcb_outpair |
| rcb_rowdrv | 225.5 x 10.0 | rcb_ls for RST, TX and SEL, rcb_rstdrv; tiles by translation |
| rcb_ctrl | 187.8 x 124.8 | rcb_bias, rcb_ls for BST, SHR and SHS, six rcb_linedrv |
| rcb_pixel | 10.0 x 10.0 | 4T pixel and its segment of the column line (metal3, x = 5.125 um) |

### Pins

| block | pin | level | function |
|---|---|---|---|
| rcb_slice | COL (top edge, metal3) | 0.7-2.4 V | the column from the pixel array |
| | OUTR OUTS (bottom edge, metal3) | highest after dark rows, within 0.4 V of VDDA at sf_cold | CDS outputs into the ADC (1 pF sampling cap each) |
| | VBN VBB VBP | bias | from rcb_ctrl, across the slice |
| | BST/BSTB SHR/SHRB SHS/SHSB | VDDA | from rcb_ctrl's line drivers, across the slice |
| | VDDA VSS | supply | rails across the slice (each ~29 um of metal3's conductance) |
| rcb_rowdrv | RST_L TX_L SEL_L (left edge) | 1.8 V | the row's controls from the sequencer's decoder |
| | RSTH TXH SELH (right edge, metal2) | VDDA + ~1 V, VDDA, VDDA | row lines across the 320 pixels |
| | VDL VDDA VSS | supply | metal4 straps across the strip (bottom to top edge) |
| rcb_ctrl | IREF | current | 5 uA bias reference, sunk |
| | BST_L SHR_L SHS_L | 1.8 V | from the sequencer |
| | VBN VBB VBP, BST/BSTB SHR/SHRB SHS/SHSB | | to both edges' lines |
| | VDL VDDA VSS | supply | |

### Array lines and the supported width

| line | drawn in the slice | load per 3.2 mm edge (bench) |
|---|---|---|
| VBB | 4 um metal2 (~100 ohm) | 160 slices' boost gates and 2.3 pF decoupling each |
| VBN VBP BST BSTB | 0.3 um metal2 (~1.3 kohm) | 160 slices' sink gates / current-source gates / gate switches |
| SHR SHRB SHS SHSB | 0.3 um metal3 (~0.5 kohm) | 160 slices' transmission gates |
| VDDA VSS | rails, ~29 um of metal3 each | 160 slices' currents (1.3 mA nominal on VSS) |
| RST TX SEL (row) | 0.3 um metal2 through the pixels | 320 pixels' gates |

The benches model each edge's lines as 3.2 mm of the drawn metal in two halves with the other 159 (or 160)
slices at the middle and the slice under test at the far end, and a row line with the other 319 pixels at
its middle and the pixel under test at its far end (benches/rcb_array.spice). The RST driver holds its
limits for row lines of 0.7 to 1.3 pF (224 to 416 columns, below); the controls' line drivers meet their
edge and skew rows on the 320-slice load (signoff/rcb_ctrl.toml). Supported array width: 320 columns as
benched; up to 416 by the RST driver's range.

## Pins of rcb_seq

| pin | direction | function |
|---|---|---|
| clk | in | 100 MHz row clock |
| rst_n | in | asynchronous reset, active low; the first row starts at the first rising clock edge after release |
| boost_len[4:0] | in | boost length in clock cycles, 0 to 31 (0: no boost); a static setting |
| rst tx sel bst shr shs | out | flip-flop outputs, 0 while rst_n is low |

## Row timing

Clock cycles from the row's start edge; a signal rises at the edge that starts its first cycle and falls
at the edge that starts its last.

| signal | high | purpose |
|---|---|---|
| SEL | 1 -> 199 | pixel on the column |
| RST | 2 -> 22 | soft reset of FD (row line lifted to VDDA + ~1 V) |
| SHR | 23 -> 80 | reset sample, sampling edge at 0.80 us |
| TX | 84 -> 90 | transfer, 60 ns |
| BST | 23 -> 23 + boost_len, 84 -> 84 + boost_len | boost at the start of each sample |
| SHS | 84 -> 190 | signal sample, sampling edge at 1.90 us |
| ADC read | 90 ns after SHS falls | OUTR - OUTS |

## Operating conditions

| | min | typ | max |
|---|---|---|---|
| VDDA | 3.0 V | 3.3 V | 3.6 V |
| VDL (sequencer and shifter inputs) | 1.62 V | 1.8 V | 1.98 V |
| temperature | -20 C | 27 C | 85 C |
| row time | 0.85-1.04 us (model, see below) | 2 us | |
| IREF | | 5 uA | |

The five corners are tt (3.3 V, 27 C), fs_cold (fs, 3.0 V, -20 C, VDL 1.62 V), sf_cold (sf, 3.0 V,
-20 C), ss_hot (ss, 3.0 V, 85 C, VDL 1.62 V) and ff_hot (ff, 3.6 V, 85 C, VDL 1.98 V). Seven more
crossings of the ranges were run outside CI (doc/crossings.md) on the single drawn column. On the array,
the signal sample's settling fails at fs_hot_30 and is at its limit at ff_hot_hirc.

## Results

Min and max are over the five corners; typ is tt. The specification's limit is in the second column.

| figure | limit | min | typ | max | source |
|---|---|---|---|---|---|
| signal-sample settling, 500 mV FD step to 1 mV | <= 400 ns (stretch 300) | 301 | 312 | 390 ns | extracted |
| settling with the boost held off | | 406 | 422 | 497 ns | extracted |
| boost ratio (with / without boost) | <= 0.6 at tt | | 0.740 (open) | | extracted |
| column slope when the boost ends (signal sample) | >= -1 mV/ns (project row, open) | -4.89 | -4.67 | -4.20 mV/ns | extracted |
| worst step 0-500 mV after a dark or lit row, signal sample | <= 400 ns | 305 | 321 | 400.03 ns (ss_hot, open) | extracted |
| same, reset sample | <= 400 ns | 227 | 256 | 337 ns | extracted |
| boost steady state: worst settling over five boosting rows | <= 400 ns (project row) | | 314 | 394 ns (ss_hot) | extracted |
| boost steady state: VBB drift over four rows | within +-25 mV (project row) | | -0.20 | | extracted |
| streak: a dark column beside 319 stepping 500 mV after a lit row | within +-0.5 mV (project row) | | -0.012 | -0.026 (ff_hot) | extracted |
| neighbour crosstalk on the slice tile | within +-0.5 mV (project row) | | -0.013 | -0.014 mV (ff_hot) | extracted |
| CDS gain | | 0.781 | 0.804 | 0.810 | extracted |
| endpoint INL over 500 mV, six steps, after a lit row | <= 1.5 % | 0.074 | 0.162 | 0.451 % | extracted |
| CDS output noise, 27 C (an estimate from .noise) | <= 300 uV (stretch 200) | | 163.0 uV | | extracted |
| column-to-column offset sigma, 30 seeds | <= 4 mV | | 2.34 mV | | extracted |
| power per column, 2 us row, with the shared blocks' 1/320 | <= 230 uW | | 46.0 uW | | extracted |
| model settling against the transistors | <= 15 % | 19.8 | 26.1 | 45.7 % (open) | model and extracted |
| top headroom VDDA - OUTR, after a lit row | >= 0.2 V | 0.373 | 0.669 | 0.830 V | extracted |
| lowest column level | | 0.873 | 1.225 | 1.522 V | extracted |
| RST row line peak, 1 pF | <= 5.0 V | 4.15 | 4.49 | 4.75 V | extracted |
| RST lift above VDDA, 1 pF | >= 0.8 V | 0.970 | 1.103 | 1.175 V | extracted |
| shifter delay, VDDA 3.6 V, VDL 1.62 V, fs_cold | <= 5 ns | | 2.37 ns | | extracted |
| rows after reset until every shifter follows | <= 1 | 0 | 0 | 0 | extracted |
| sink current at the near / far end of an edge's lines | | 7.63 / 8.13 | 7.77 / 8.22 | 7.92 / 8.33 uA (far / near) | extracted (replicas) |
| dark row's FD step after a dark row / after a 500 mV row | | 0.22 / 2.93 | 0.24 / 3.34 | 0.41 / 3.80 mV | extracted |

The CDS output depends a little on what the pixel read before, through its soft reset. After dark rows
FD resets higher, so OUTR sits higher and small steps read low, and a ramp that starts in the dark shows
a larger INL and less top headroom than this table's.

Power per column at tt: the column's own branch (pixel and slice) 42.52 uW, 1/320 of the array controls
3.44 uW, 1/320 of the row driver 0.08 uW; 46.04 uW in all. The noise at tt splits into the column
through the CDS difference (108.4 uV), the hold capacitors' kT/C (91.0 uV), the select device (36.5 uV)
and the output pair (72.2 uV); 52 parts with the kit's negative thermal noise (fully-on switches of the
other columns and of the drivers) are left out. ngspice has no periodic noise analysis, so this is an
estimate from .noise at the signal sample's tracking point, with FD held at its operating reset level
(3.138 V at tt).

## RST driver over a range of row lines

The lift is k VDDA with k = C_B / (C_B + C_L + parasitics), so it moves with the row line's capacitance,
which the array's width sets. A clamp (a diode-connected NMOS from the boosted node to VDDA) holds the
high end. Supported row line: **0.7 to 1.3 pF** (224 to 416 columns at the ~1 pF of 320). Drawn driver
alone (the 10 um strip), extracted (`signoff/rcb_rstdrv.toml`, CI run); the stress is the largest
voltage between any two of the driver's nodes, B included, a bound of every terminal pair:

| corner | row line | stress | lift above VDDA |
|---|---|---|---|
| ff, 85 C, 3.6 V, high MIM | 0.7 / 1.3 pF | 4.905 / 4.783 V | 0.970 / 0.986 V |
| ff, -20 C, 3.6 V, high MIM | 0.7 / 1.3 pF | 4.976 / 4.921 V | |
| ss, 85 C, 3.0 V, low MIM | 0.7 / 1.3 pF | 4.266 / 4.053 V | 1.066 / 0.849 V |
| limit | | <= 5.0 V | >= 0.8 V |

Where the lift passes the clamp's knee, RSTH sags during the pulse (53.8-84.4 mV at tt, sf_cold, ss_hot
and ff_hot on 1 pF), so the soft-reset level depends a little on the pulse's width.

## Model predictions

The model integrates the column and the hold node, C dV/dt = I_SF(V_FD, V_S) - I_sink(t, V), with an EKV
follower, the select device as a resistance in its source, FD coupled to the follower's source by
beta = Cgs / (C_FD - Cgs) (P. Centen, "The source-to-gate capacitance of the in-pixel source follower",
the feedback factor), and the small-signal tail tau = (1 + beta) C / (gm + (1 + beta) gmb). FD steps by
the transferred charge within 2 ns of TX rising and is lifted by the transfer gate's kick while TX is
open, which TX's falling edge takes back as the boost ends; the kick comes from a block deck of a lit
transfer. Its figures below come from the model bench of the CI run, one run per corner, and are
**model** figures.

| model figure | tt | fs_cold | sf_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| settling, 500 mV step (ns) | 231.0 | 170.4 | 203.8 | 276.9 | 258.6 |
| the bench's own transistor run (ns, extracted) | 312.4 | 313.6 | 301.3 | 390.3 | 322.7 |
| worst step 0-500 mV, dark or lit row before (ns) | 293 | 268 | 265 | 378 | 307 |
| reset-sample settling (ns) | 289 | 264 | 261 | 371 | 303 |
| shortest row time (ns) | 960 | 910 | 910 | 1130 | 990 |
| full linearity, endpoint INL over 51 steps (%) | 0.188 | 0.712 | 0.449 | 0.424 | 0.430 |
| CDS gain | 0.797 | 0.784 | 0.795 | 0.765 | 0.813 |
| beta | 0.416 | 0.416 | 0.417 | 0.411 | 0.415 |
| tail tau after a 500 mV step (ns) | 35.4 | 32.8 | 31.3 | 43.0 | 38.5 |
| the transfer gate's kick on FD while TX is open (mV) | 22.8 | 20.6 | 20.7 | 20.4 | 25.4 |
| temporal noise (uV rms) | 148.0 | 131.4 | 133.3 | 156.6 | 166.5 |
| column FPN from the output pair (uV rms) | 1659 | 1648 | 1645 | 1673 | 1675 |
| frame noise, temporal and column FPN (uV rms) | 1666 | 1653 | 1651 | 1680 | 1684 |

The shortest row time is the sequencer's fixed cycles (23 before the reset sample, 4 between the samples
and 10 after the signal sample) with each sample's worst settling rounded up to whole clock cycles. The
2 us row leaves you at least 870 ns of margin by the model, which is fast on the array (below). The column FPN holds the output pair's threshold mismatch
alone (the kit's A_VT for the g5v0d10v5 PMOS, 12 mV um); the offset bench, which also sees the transfer
gate and the sample-and-hold's injection, gives 2.34 mV. On the array the model is 19.8-45.7 %
fast against the transistors and misses its 15 % limit at every corner: its lumped column does not carry
the other columns' kick on VBN, which slows the transistors' tail (doc/design-notes.md, fifth pass); on
the single drawn column it was within 1.2-6.5 % at four corners and 22.7 % fast at ss_hot.

## Sequencer

| figure | limit | value | source |
|---|---|---|---|
| self-checking bench against its reference model: failed checks | 0 | 0 of 26,736 | Icarus 13, tb/ |
| reset test: outputs unknown after reset | 0 | 0 of 4,896 | Icarus 13, tb/ |
| setup slack, slow and fast corners, 5 % derate | >= 0 | 1.461 ns | OpenROAD flow, flow/ |
| hold slack, same | >= 0 | 0.270 ns | OpenROAD flow, flow/ |
| routing violations | 0 | 0 | OpenROAD flow, flow/ |

The bench checks every output on every cycle for boost_len 0, 1, 6 and 31, with rst_n asserted in mid-row.
The flow times the routed block at the kit's ss 100 C 1.60 V and ff -40 C 1.95 V Liberty, one corner at a
time: 97 cells after synthesis, 1190 um^2.

## Blocks and main sizes

W/L in um; n x W/L is n fingers, written and drawn finger by finger.

| cell | devices |
|---|---|
| rcb_pixel | RST 0.5/1, TX 0.5/0.5, SF 4 x 2/0.8, SEL 2 x 2/0.5, FD capacitor (NMOS gate) 2.8/2.8, a metal1 bar on TX's gate between the PD and FD contacts, its column-line segment on metal3; 10 x 10 um |
| rcb_colsink | nominal sink 8 x 4/4 on VBN (8 uA), boost leg 16 x 1/0.8 on VBB, gate switch and pull-down 0.5/1, VBB decoupling 2 x 19/8 thin-oxide (2.3 pF); 20 x 35.5 um |
| rcb_sh | two transmission gates 1/0.5 + 1/0.5, two 1 pF MIM of four 11.1 um units each in one column, common centroid with dummies and metal4 shields; 20 x 134.6 um |
| rcb_outpair | PMOS followers 24 x 5/1 each (rows R S S R R S S R), current sources 4 x 8/8 each at 2 uA (D R S S R D); 20 x 134.9 um |
| rcb_slice | the three above stacked, lines across; 20.0 x 311.0 um |
| rcb_bias | reference 4/4 units at 5 uA; VBN master 160 x 4/4 at 1 uA from 32 PMOS 4/4 units; VBB diode 50 x 1/0.8 at 2 uA from 20 PMOS units; VBP diode 64 x 8/8 from 26 NMOS units; 184.8 x 100.4 um |
| rcb_linedrv | two inverters, output 2 x 4 um NMOS and 4 x 5 um PMOS, L 0.5; 8.4 x 16.4 um |
| rcb_ctrl | rcb_bias, three rcb_ls, six rcb_linedrv; 187.8 x 124.8 um |
| rcb_ls | 01v8 input inverter, 4 x 0.75/0.5 NMOS pull-downs, 0.42/1 cross-coupled PMOS, 3.3 V output buffers (8 x 1.5/0.5 PMOS at the output); 35.4 x 10.0 um |
| rcb_rstdrv | boost capacitor two 23.95 x 6.3 um MIM halves (~0.64 pF), diode NMOS clamp of the boosted node to VDDA (40 x 1/0.5), boosted-domain PMOS in an n-well on its top plate; 108.8 x 10.0 um |
| rcb_rowdrv | three rcb_ls and rcb_rstdrv in a strip; 225.5 x 10.0 um |

## Plots

Made by recolboost/plots.py (`make plots` after `make test`) from the benches' output of the CI run:
`settle_corners.png` (HS after the 500 mV step at the five corners), `settle_steps.png` (settling
against FD step), `cds_transfer.png` (CDS transfer and INL), `noise_breakdown.png` (the noise estimate's
parts at tt), `layout_slice_tile.png` (three abutted slices) and `layout_rowdrv.png` (three abutted row
drivers).

## Special cases

- A dark row's FD step is the transfer gate's own charge. Its feed-through cancels between its two
  edges, and the part of its channel charge that the closing gate pushes into the photodiode comes back
  at the next transfer, so after a dark row the step is 0.22-0.41 mV. After a lit row more was pushed
  back (FD sat lower under the open gate), and the next dark row steps 2.9-3.8 mV after a 500 mV row:
  lag, under 1 % of the row before. The dark row's CDS output after a 280 mV row is 2.3-3.4 mV.
  The 39 mV pedestal of earlier datasheets was the old bench photodiode's own node (review R18).
- With VDDA up and VDL absent the shifters hold no state; at sf_cold both outputs of every shifter sit
  low. Within the first row after both supplies are up every control follows. The bias lines take
  longer: the CDS output is wrong in the first rows after power-up, so discard them.
- The settle bench scales its light per corner so that the FD step is 500 mV +- 5 %.
- TX skew record (`make skew-record`, on the single drawn column, not rerun on the array; extracted,
  controls from PWL sources through kit buffers, before
  the bench's clock-edge time points): settle_ns with TX moved by -1, 0 and +1 ns against the other
  controls is 171.17, 176.96 and 181.76 ns at tt and 203.95, 210.17 and 215.75 ns at ss_hot, up to 3.3 %
  (the aim is 2 %; open).
- Two identical channels on one deck with different histories read the same CDS value within 0.022 mV
  (`make ppd-record`, extracted, tt, on the bench photodiode, single drawn column).
