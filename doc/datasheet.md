# RecolBoost datasheet

Pixel-to-column readout channel, SKY130 (g5v0d10v5 devices at 3.3 V; 01v8 only on the 1.8 V side of the
level shifters). The figures are ngspice 45 simulations with the SKY130 models of the **extracted** column
(the drawn layout, Magic extraction with coupling capacitance) unless marked schematic; each names its
run; "CI run" is the whole `.ci/run` in a fresh clone of commit e2130a4, 2026-12-23. The Python model
is not built yet. Runs: `signoff sim signoff/recolboost.toml BENCH --corner C`; the
table of results is that of the whole `signoff run` recorded in the README and in doc/design-notes.md
(section CI).

## Conditions

| | min | typ | max |
|---|---|---|---|
| VDDA (analog, 3.3 V devices) | 3.0 V | 3.3 V | 3.6 V |
| VDL (logic, sequencer and shifter inputs) | 1.62 V | 1.8 V | 1.98 V |
| temperature | -20 C | 27 C | 85 C |
| row time (100 MHz clock, 200 cycles) | | 2 us | |
| column load at COL (2 pF wire, 319 unselected select junctions, drawn wiring) | | 2.80 pF (noise bench, tt, extracted, CI run) plus the 1 pF hold cap | |
| IREF (bias reference, sunk by rcb_bias) | | 5 uA | |

Corners: tt (3.3 V, 27 C), fs_cold (fs, 3.0 V, -20 C, high R/C, VDL 1.62 V), sf_cold (sf, 3.0 V, -20 C),
ss_hot (ss, 3.0 V, 85 C, high R/C, VDL 1.62 V), ff_hot (ff, 3.6 V, 85 C, low R/C, VDL 1.98 V). Seven more
crossings are run outside CI (`make crossings`, doc/crossings.md).

## rcb_column pins

| pin | dir | level | function |
|---|---|---|---|
| IREF | in | current | 5 uA bias reference, sunk |
| RST_L TX_L SEL_L | in | 1.8 V | row controls from the sequencer's buffers |
| BST_L SHR_L SHS_L | in | 1.8 V | boost and sample controls |
| PD | analog | | the pixel's photodiode node (transfer-gate source) |
| PIXCOL | analog | | the pixel's column pin (far end of the column wire) |
| COL | analog | 0.68-2.4 V | column at the readout end (floor 0.678 V at fs_cold, ramp, extracted, CI run) |
| RSTH | out | VDDA + ~1 V | bootstrapped RST row line (1 pF load) |
| TXH SELH | out | VDDA | TX and SEL row lines (1 pF load each) |
| OUTR OUTS | out | up to VDDA - 0.48 V (sf_cold, ramp, extracted, CI run) | CDS outputs into the ADC (1 pF sampling cap each); CDS = OUTR - OUTS |
| VDDA VDL VSS | supply | | |

## Row timing (rtl/rcb_seq.sv parameters, clock cycles of 10 ns from the row start)

| signal | high | purpose |
|---|---|---|
| SEL | 1 -> 199 | pixel on the column |
| RST | 2 -> 22 | reset of FD (row line lifted to VDDA + ~1 V by rcb_rstdrv) |
| SHR | 23 -> 80 | reset sample, edge at 0.80 us |
| TX | 84 -> 90 | transfer, 60 ns |
| BST | 23 -> 23 + len, 84 -> 84 + len | boost, len = boost_len[4:0] (0 = off); the benches use 6 |
| SHS | 84 -> 190 | signal sample, edge at 1.90 us |
| ADC read | 90 ns after SHS falls | OUTR - OUTS |

The reset is soft: the lifted RST line (VDDA + ~1 V) leaves FD one threshold below it, 2.907 V at tt
(noise bench, extracted, CI run), below VDDA; its kTC/2 is in the reset sample and CDS removes it.

## Blocks and main sizes (W/L in um; n x W/L = n fingers, written and drawn finger by finger)

| cell | devices |
|---|---|
| rcb_pixel | RST 0.5/1, TX 0.5/0.5, SF 4 x 2/0.8, SEL 2 x 2/0.5, FD capacitor (NMOS gate) 2.8/2.8 (~23 fF); 10 x 10 um |
| rcb_colsink | Mnom 8 x 4/4 on VBN (8 uA), boost leg 16 x 1/0.8 on VBB (31.5 uA, sink leaf, extracted, CI run), gate switch and pull-down 0.5/0.5 |
| rcb_bias | VBN master and legs 4/4 units, PMOS 16/8 units (VBP), VBB diode 1/0.8 at 2 uA, 20 x 20 um MIM on VBB |
| rcb_sh | two TGs 1/0.5 + 1/0.5, two 1 pF cap_mim_m3_1 of four 11.1 um units each, common centroid with dummies |
| rcb_outpair | PMOS followers 24 x 5/1 each (body to source, weak inversion), current sources 4 x 8/8 each at 2 uA |
| rcb_ls | 01v8 input inverter, 3/0.5 NMOS pull-downs, 0.42/1 cross-coupled PMOS, three-stage 3.3 V outputs (OUT sized for 1 pF) |
| rcb_rstdrv | C_B 15.2 x 15.2 um MIM (~0.47 pF), boosted-domain PMOS in an n-well on the boosted plate |

Measured on the extracted leaves at tt (leaf configurations, `signoff run signoff/rcb_*.toml` in the
`.ci/run` of 2026-12-23): sink leaf 8.02 uA nominal and 31.5 uA boost on its bench bias; bias leaf
8.02 uA to the sink, 34.3 uA to a boost leg on VBB, 2.07 uA to each of the output pair's sources. On the
column the boost edges dip VBB by 87-95 mV (settle bench, extracted, CI run), which sets the boost ratio.
Area: column 99.8 x 208.5 um (20805 um^2), pixel 99.7 um^2; the column's drawn wiring is 1374 fF
(rcb_column.toml, CI run).

## Results

See the README's table (extracted, five corners) and doc/crossings.md (seven crossings and 60 seeds).
Main figures at tt (extracted, CI run): CDS gain 0.804, INL 0.119 %, settling 166 ns for a 500 mV step (355 ns with the
boost held off, ratio 0.469), worst step 0-500 mV 236 ns (302 ns at ss_hot), noise 162.7 uV (estimate
from .noise), power 100.5 uW per column with its bias and row drivers.

## Notes

- The noise is an estimate from `.noise` with FD held at its operating reset level; the on-switches and
  the reset line are left out (recolboost/noisebench.py says how). ngspice has no periodic noise analysis.
- The CDS output of a dark row carries a 39.1 mV pedestal (mean of the 30 offset samples, tt, extracted,
  CI run; first row after start-up, ~6 mV more from the second row on): the transfer gate's channel
  charge, common to every column (it is not in the offset sigma).
- The settle bench scales its light per corner so that the FD step is 500 mV +- 5 % (row fd_step).
- With VDDA up and VDL absent the shifters hold no state: at sf_cold both outputs of every shifter sit
  low (powerup bench, extracted, CI run). Within the first row after both supplies are up every control follows.
