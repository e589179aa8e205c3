# RecolBoost datasheet

Pixel-to-column readout channel, SKY130 (g5v0d10v5 devices at 3.3 V; 01v8 only on the 1.8 V side of the
level shifters). Every figure here is a **schematic** simulation (ngspice 45, SKY130 models) and names its
bench and corner; nothing is extracted (no layout yet) and the Python model is not built yet. Runs:
`signoff sim signoff/recolboost.toml BENCH --corner C` (the final figures are those of the whole
`signoff run` recorded in docs/design-notes.md, section "CI").

## Conditions

| | min | typ | max |
|---|---|---|---|
| VDDA (analog, 3.3 V devices) | 3.0 V | 3.3 V | 3.6 V |
| VDL (logic, sequencer and shifter inputs) | 1.62 V | 1.8 V | 1.98 V |
| temperature | -20 C | 27 C | 85 C |
| row time (100 MHz clock, 200 cycles) | | 2 us | |
| column load (2 pF wire, 319 unselected select junctions, 1 pF hold cap) | | 3.8 pF (2.8 pF measured at COL by the noise bench, tt, plus the hold cap) | |
| IREF (bias reference, sunk by rcb_bias) | | 5 uA | |

Corners: tt (3.3 V, 27 C), fs_cold (fs, 3.0 V, -20 C, high R/C, VDL 1.62 V), ss_hot (ss, 3.0 V, 85 C, high
R/C, VDL 1.62 V), ff_hot (ff, 3.6 V, 85 C, low R/C, VDL 1.98 V).

## rcb_column pins

| pin | dir | level | function |
|---|---|---|---|
| IREF | in | current | 5 uA bias reference, sunk |
| RST_L TX_L SEL_L | in | 1.8 V | row controls from the sequencer's buffers |
| BST_L SHR_L SHS_L | in | 1.8 V | boost and sample controls |
| PD | analog | | the pixel's photodiode node (transfer-gate source) |
| PIXCOL | analog | | the pixel's column pin (far end of the column wire) |
| COL | analog | 0.3-2.5 V | column at the readout end |
| RSTH | out | VDDA + ~1 V | bootstrapped RST row line (1 pF load) |
| TXH SELH | out | VDDA | TX and SEL row lines (1 pF load each) |
| OUTR OUTS | out | 1-3.3 V | CDS outputs into the ADC (1 pF sampling cap each); CDS = OUTR - OUTS |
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
| ADC read | 1.99 us | OUTR - OUTS |

## Blocks and main sizes

| cell | devices (W/L in um) |
|---|---|
| rcb_pixel | RST 0.5/0.5, TX 0.5/0.5, SF 2/0.5, SEL 4/0.5, FD capacitor (NMOS gate) 1.2/1.2 |
| rcb_colsink | Mnom 20/4 on VBN (5 uA), boost leg 15/0.8 on VBB (~30 uA), NMOS gate switch and pull-down 0.5/0.5 |
| rcb_bias | VBN master 20/4 (1:1), 8/4 leg into PMOS diode 2/2 (VBP), VBB diode 1/0.8 (2 uA), 0.8 pF MIM on VBB |
| rcb_sh | two TGs 1/0.5 + 1/0.5, two 1.0 pF cap_mim_m3_1 (22.2 x 22.2 um) |
| rcb_outpair | PMOS followers 40/2 (body to source), current sources 8/4 (4 uA each) |
| rcb_ls | 01v8 input inverter, 3/0.5 NMOS pull-downs, 0.42/1 cross-coupled PMOS, three-stage 3.3 V outputs (OUT sized for 1 pF) |
| rcb_rstdrv | C_B 15.2 x 15.2 um MIM (~0.47 pF), boosted-domain PMOS in an n-well on the boosted plate |

## Results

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

## Notes

- The noise is an estimate from `.noise` at the signal sample's tracking point (benches/noise.sp says
  how the on-switches are handled). ngspice has no periodic noise analysis.
- The CDS output of a dark row carries a 127-138 mV pedestal (offset, tt, 30 samples, a `signoff sim` run,
  schematic): the transfer gate's channel charge, common to every column (it is not in the offset sigma).
- The settle bench scales its light per corner so that the FD step is 500 mV +- 5 % (row fd_step).
