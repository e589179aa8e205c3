* Channel bench harness (not part of the IP)
.include rcb_ppd.spice
.include rcb_array.spice
.include ../cells/rcb_column.spice
.subckt rcb_harness RST_L TX_L SEL_L BST_L SHR_L SHS_L S COL OUTR OUTS VDDA VDL VSS

* column and its loads
* The deck's light is a current drawn out of S, the photodiode's well.
XCOL IREF RST_L TX_L SEL_L BST_L SHR_L SHS_L PD PIXCOL COL RSTH TXH SELH OUTR OUTS VDDA VDL VSS rcb_column
XWIRE PIXCOL COL VSS rcb_colwire
XLRST RSTH VSS rcb_rowline
XLTX TXH VSS rcb_rowline
XLSEL SELH VSS rcb_rowline
XPPD PD S TXH VSS rcb_ppd
* bias reference
* A bench current from VDDA, so its branch counts in the column's power.
IREF VDDA IREF 5u
* ADC sampling caps, 1 pF of MIM each
XADR OUTR VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XADS OUTS VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
.ends rcb_harness
