* Channel bench harness (not part of the IP)
.include rcb_ppd.spice
.include rcb_array.spice
.include ../cells/rcb_column.spice
.subckt rcb_harness RST_L TX_L SEL_L BST_L SHR_L SHS_L S SO COL OUTR OUTS VDDA VDDO VDDR VDLR VDDC VDLC
+ VSS

* column in its array
* The deck's light is a current drawn out of S, the photodiode's well, and 321 times a pixel's current out
* of SO, the wells of the other 319 columns and of the near and far replica columns.
XCOL IREF RST_L TX_L SEL_L BST_L SHR_L SHS_L PD PDO PIXCOL COL RSTH TXH SELH OUTR OUTS VDDA VDDO VDDR
+ VDLR VDDC VDLC VSS rcb_column
XPPD PD S TXH VSS rcb_ppd
XPPDO PDO SO TXH VSS rcb_ppd n=321
* bias reference
* A bench current from the controls' supply, so its branch counts in their power.
IREF VDDC IREF 5u
* ADC sampling caps, 1 pF of MIM each
XADR OUTR VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XADS OUTS VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
.ends rcb_harness
