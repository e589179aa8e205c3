* RecolBoost readout column
.subckt rcb_column IREF RST_L TX_L SEL_L BST_L SHR_L SHS_L PD PIXCOL COL RSTH TXH SELH OUTR OUTS VDDA VDL VSS

* level shifters, 1.8 to 3.3 V
XLRST RST_L RSTS RSTSB VDL VDDA VSS rcb_ls
XLTX TX_L TXH TXB VDL VDDA VSS rcb_ls
XLSEL SEL_L SELH SELB VDL VDDA VSS rcb_ls
XLBST BST_L BST BSTB VDL VDDA VSS rcb_ls
XLSHR SHR_L SHR SHRB VDL VDDA VSS rcb_ls
XLSHS SHS_L SHS SHSB VDL VDDA VSS rcb_ls

* bootstrapped RST row driver
XRD RSTS VDDA VSS RSTH rcb_rstdrv

* pixel
* On the benches it sits at the far end of the column wire (PIXCOL), not at COL.
XPIX PIXCOL RSTH TXH SELH PD VDDA VSS rcb_pixel

* bias, sink, sample-and-hold, output pair
XBIAS IREF VBN VBB VBP VDDA VSS rcb_bias
XSINK COL VBN VBB BST BSTB VSS rcb_colsink
XSH COL SHR SHRB SHS SHSB HR HS VDDA VSS rcb_sh
XOUT HR HS OUTR OUTS VBP VDDA VSS rcb_outpair
.ends rcb_column
