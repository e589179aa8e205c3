* rcb_harness: one RecolBoost column as the channel benches run it (not part of the IP).
* The sequencer's buffered 1.8 V outputs (rcb_top.spice) drive rcb_column; the bench array loads it: the 2 pF column wire with 319 unselected select junctions, ~1 pF row lines on RSTH,
* TXH and SELH, a 1 pF MIM ADC sampling cap on each output, the pinned-photodiode model on PD, and the
* 5 uA bias reference drawn from VDDA.
* Ports: the six 1.8 V controls, S (photodiode well: the deck's light is a current drawn out of it),
* COL OUTR OUTS (probes), VDDA VDL VSS.
.include rcb_ppd.spice
.include rcb_array.spice
.include ../cells/rcb_column.spice
.subckt rcb_harness RST_L TX_L SEL_L BST_L SHR_L SHS_L S COL OUTR OUTS VDDA VDL VSS
XCOL IREF RST_L TX_L SEL_L BST_L SHR_L SHS_L PD PIXCOL COL RSTH TXH SELH OUTR OUTS VDDA VDL VSS rcb_column
XWIRE PIXCOL COL VSS rcb_colwire
XLRST RSTH VSS rcb_rowline
XLTX TXH VSS rcb_rowline
XLSEL SELH VSS rcb_rowline
XPPD PD S TXH VSS rcb_ppd
* Bias reference: 5 uA from VDDA (a bench reference current; its branch counts in the column's power).
IREF VDDA IREF 5u
* ADC sampling caps, 1 pF MIM each.
XADR OUTR VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XADS OUTS VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
.ends rcb_harness
