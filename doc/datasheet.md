# RecolBoost datasheet

RecolBoost reads one pixel per row onto its column and hands the ADC a correlated double sample. It is
the pixel-to-column channel of a capsule-endoscope image sensor on SKY130, built from g5v0d10v5 devices
at 3.3 V (01v8 devices only on the 1.8 V side of the level shifters). One column holds a 4T pixel on a
2 pF column wire, a long-channel NMOS column sink with a switched boost leg, a CDS sample-and-hold on two
1 pF MIM capacitors, a PMOS source-follower output pair into the ADC's 1 pF sampling capacitors, six
1.8-to-3.3 V level shifters, a bootstrapped RST row driver and a bias mirror. A SystemVerilog row
sequencer on sky130_fd_sc_hd at 1.8 V makes the six controls.

Every figure names its source. **Extracted** is the drawn column (Magic extraction with coupling
capacitance) simulated in ngspice 45 with the SKY130 models; **model** is the Python channel model
(`model/`), whose parameters come from block simulations of the same extracted column at the same
corner; **schematic** is the cells' SPICE. Unless a line says otherwise, the run is the whole `.ci/run`
in a fresh clone of commit 788af11, 2026-12-23 (the "CI run"); the model bench, the sequencer bench and
the flow are parts of it.

## Normal operation

You clock the sequencer at 100 MHz; a row is 200 cycles (2 us). In each row the sequencer selects the
pixel, resets its floating diffusion (FD) through the bootstrapped RST line, samples the reset level on
HR, transfers the photodiode's charge with TX and samples the signal level on HS. The ADC reads
OUTR - OUTS 90 ns after SHS falls; this difference is the CDS output, about 0.80 times the FD step.

The column sink carries 8 uA. At the start of each sample the boost leg adds about 32 uA for
`boost_len` clock cycles, so the column slews most of a 500 mV step within the 60 ns transfer pulse; the
boost then turns off and the column settles, and is sampled, at the low nominal current. You set the boost
length on the sequencer's `boost_len[4:0]` pins; 0 turns the boost off, and every figure here is for 6
(the boost ends with TX). At that length the column is still falling 5-6 mV/ns when the boost ends, and
the nominal sink finishes the slew; a longer boost would take the column toward its boosted level, ~0.3 V
below the final one, and settle slower (design notes, R19). So the settling figure moves with the skew
between TX at the pixel and BST at the sink: by up to 3.3 % for +-1 ns (record, below).

The bias mirror takes a 5 uA reference current (IREF) from your reference; its branches count in the
column's power.

## Pins of rcb_column

| pin | direction | level | function |
|---|---|---|---|
| IREF | in | current | 5 uA bias reference, sunk |
| RST_L TX_L SEL_L | in | 1.8 V | row controls from the sequencer's buffers |
| BST_L SHR_L SHS_L | in | 1.8 V | boost and sample controls |
| PD | analog | | photodiode node (the transfer gate's source) |
| PIXCOL | analog | | the pixel's column pin (far end of the column wire) |
| COL | analog | 0.68-2.4 V | column at the readout end |
| RSTH | out | VDDA + ~1 V | bootstrapped RST row line, 0.7 to 1.3 pF (224 to 416 columns) |
| TXH SELH | out | VDDA | TX and SEL row lines (1 pF load each) |
| OUTR OUTS | out | up to VDDA - 0.48 V | CDS outputs into the ADC (1 pF sampling cap each) |
| VDDA VDL VSS | supply | | analog 3.3 V, logic 1.8 V, ground |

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
crossings of the ranges were run outside CI (doc/crossings.md).

## Results

Min and max are over the five corners; typ is tt. The specification's limit is in the second column.

| figure | limit | min | typ | max | source |
|---|---|---|---|---|---|
| signal-sample settling, 500 mV FD step to 1 mV | <= 400 ns (stretch 300) | 166 | 166 | 219 ns | extracted |
| settling with the boost held off | | 334 | 355 | 414 ns | extracted |
| boost ratio (with / without boost) | <= 0.6 at tt | | 0.469 | | extracted |
| worst step 0-500 mV after a dark or lit row, signal sample | <= 400 ns | 211 | 236 | 302 ns | extracted |
| same, reset sample | <= 400 ns | 219 | 245 | 312 ns | extracted |
| CDS gain | | 0.785 | 0.804 | 0.811 | extracted |
| endpoint INL over 500 mV, six steps | <= 1.5 % | 0.062 | 0.119 | 0.223 % | extracted |
| CDS output noise, 27 C (an estimate from .noise) | <= 300 uV (stretch 200) | | 162.7 uV | | extracted |
| column-to-column offset sigma, 30 seeds | <= 4 mV | | 2.12 mV | | extracted |
| power per column, 2 us row | <= 230 uW | | 100.5 uW | | extracted |
| model settling against the transistors | <= 15 % | 1.2 | 9.7 | 9.7 % | model and extracted |
| top headroom VDDA - OUTR | >= 0.2 V | 0.477 | 0.822 | 0.954 V | extracted |
| lowest column level | | 0.678 | 1.090 | 1.435 V | extracted |
| RST row line peak | <= 5.0 V | 3.998 | 4.310 | 4.601 V | extracted |
| RST lift above VDDA | >= 0.8 V | 0.997 | 1.009 | 1.009 V | extracted |
| shifter delay, VDDA 3.6 V, VDL 1.62 V, fs_cold | <= 5 ns | | 2.29 ns | | extracted |
| rows after reset until every shifter follows | <= 1 | 0 | 0 | 0 | extracted |

The noise at tt splits into the column through the CDS difference (110.5 uV), the hold capacitors' kT/C
(91.0 uV), the select device (26.0 uV) and the output pair (72.7 uV). ngspice has no periodic noise
analysis, so this is an estimate from .noise at the signal sample's tracking point, with FD held at its
operating reset level (2.907 V at tt).

## Model predictions

The model integrates the column and the hold node, C dV/dt = I_SF(V_FD, V_S) - I_sink(t, V), with an EKV
follower, the select device as a resistance in its source, FD coupled to the follower's source by
beta = Cgs / (C_FD - Cgs) (P. Centen, "The source-to-gate capacitance of the in-pixel source follower",
the feedback factor), and the small-signal tail tau = (1 + beta) C / (gm + (1 + beta) gmb). Its figures
below come from the model bench of the CI run, one run per corner, and are **model** figures.

| model figure | tt | fs_cold | sf_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| settling, 500 mV step (ns) | 183.5 | 238.5 | 195.5 | 215.7 | 218.3 |
| the bench's own transistor run (ns, extracted) | 167.3 | 219.0 | 182.7 | 203.3 | 215.7 |
| worst step 0-500 mV, dark or lit row before (ns) | 265 | 239 | 236 | 332 | 294 |
| reset-sample settling (ns) | 262 | 235 | 233 | 325 | 292 |
| shortest row time (ns) | 910 | 850 | 850 | 1040 | 970 |
| full linearity, endpoint INL over 51 steps (%) | 0.087 | 0.088 | 0.107 | 0.431 | 0.210 |
| CDS gain | 0.800 | 0.792 | 0.801 | 0.778 | 0.809 |
| beta | 0.409 | 0.407 | 0.410 | 0.404 | 0.408 |
| tail tau after a 500 mV step (ns) | 36.3 | 33.5 | 31.7 | 45.0 | 39.8 |
| temporal noise (uV rms) | 154.4 | 135.4 | 137.7 | 161.0 | 175.4 |
| column FPN from the output pair (uV rms) | 1659 | 1648 | 1645 | 1673 | 1676 |
| frame noise, temporal and column FPN (uV rms) | 1666 | 1654 | 1651 | 1681 | 1685 |

The shortest row time is the sequencer's fixed cycles (23 before the reset sample, 4 between the samples
and 10 after the signal sample) with each sample's worst settling rounded up to whole clock cycles. The
2 us row leaves you at least 960 ns of margin. The column FPN holds the output pair's threshold mismatch
alone (the kit's A_VT for the g5v0d10v5 PMOS, 12 mV um); the offset bench, which also sees the transfer
gate and the sample-and-hold's injection, gives 2.12 mV. The model settles 1-10 % slower than the
transistors at every corner (doc/design-notes.md, "Channel model").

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
| rcb_pixel | RST 0.5/1, TX 0.5/0.5, SF 4 x 2/0.8, SEL 2 x 2/0.5, FD capacitor (NMOS gate) 2.8/2.8, a metal1 bar on TX's gate between the PD and FD contacts; 10 x 10 um |
| rcb_colsink | nominal sink 8 x 4/4 on VBN (8 uA), boost leg 16 x 1/0.8 on VBB, gate switch and pull-down 0.5/0.5 |
| rcb_bias | VBN master 5 x 4/4, PMOS 16/8 units (VBP), VBB diode 1/0.8 at 2 uA, 20 x 20 um MIM on VBB |
| rcb_sh | two transmission gates 1/0.5 + 1/0.5, two 1 pF MIM of four units each, common centroid with dummies |
| rcb_outpair | PMOS followers 24 x 5/1 each, current sources 4 x 8/8 each at 2 uA |
| rcb_ls | 01v8 input inverter, 3/0.5 NMOS pull-downs, 0.42/1 cross-coupled PMOS, 3.3 V output buffers |
| rcb_rstdrv | boost capacitor 17.6 x 17.6 um MIM (~0.64 pF), diode NMOS clamp of the boosted node to VDDA (16 x 2.5/0.5), MPC 4 x 2.5/0.5, boosted-domain PMOS in an n-well on its top plate; 51.3 x 21.0 um |

The drawn column is 99.8 x 208.5 um; its drawn wiring adds 1374 fF (rcb_column.toml, CI run).

## Plots

Made by recolboost/plots.py (`make plots` after `make test`) from the benches' output of the CI run: `settle_corners.png` (HS after the 500 mV step at the five
corners), `settle_steps.png` (settling against FD step), `cds_transfer.png` (CDS transfer and INL),
`noise_breakdown.png` (the noise estimate's parts at tt) and `layout_column.png` (the drawn column).

## Special cases

- The CDS output of a dark row carries a pedestal of about 39 mV (tt): the transfer gate's channel
  charge, common to every column.
- With VDDA up and VDL absent the shifters hold no state; at sf_cold both outputs of every shifter sit
  low. Within the first row after both supplies are up every control follows.
- The settle bench scales its light per corner so that the FD step is 500 mV +- 5 %.
