* rcb_column: one RecolBoost readout column, the level above the leaf cells. It only instantiates them.
* Ports:
*   IREF                          bias reference current input (5 uA sunk by rcb_bias)
*   RST_L TX_L SEL_L              1.8 V row controls from the sequencer's buffers
*   BST_L SHR_L SHS_L             1.8 V column controls from the sequencer's buffers
*   PD                            the pixel's pinned photodiode node (bench charge model)
*   PIXCOL                        the pixel's column pin (far end of the column wire, on the bench)
*   COL                           the column at the readout end (sink and sample-and-hold)
*   RSTH TXH SELH                 the driven 3.3 V row lines (the bench puts the row-line loads here)
*   OUTR OUTS                     CDS outputs to the ADC (1 pF sampling cap each, on the bench)
*   VDDA VDL VSS                  3.3 V analog, 1.8 V logic, ground
.subckt rcb_column IREF RST_L TX_L SEL_L BST_L SHR_L SHS_L PD PIXCOL COL RSTH TXH SELH OUTR OUTS VDDA VDL VSS
* Level shifters, 1.8 -> 3.3 V, one per control.
XLRST RST_L RSTS RSTSB VDL VDDA VSS rcb_ls
XLTX TX_L TXH TXB VDL VDDA VSS rcb_ls
XLSEL SEL_L SELH SELB VDL VDDA VSS rcb_ls
XLBST BST_L BST BSTB VDL VDDA VSS rcb_ls
XLSHR SHR_L SHR SHRB VDL VDDA VSS rcb_ls
XLSHS SHS_L SHS SHSB VDL VDDA VSS rcb_ls
* Bootstrapped RST row driver: lifts the RST row line above VDDA.
XRD RSTS VDDA VSS RSTH rcb_rstdrv
* The pixel, at the far end of the column wire.
XPIX PIXCOL RSTH TXH SELH PD VDDA VSS rcb_pixel
* Bias, sink with boost leg, CDS sample-and-hold, output pair.
XBIAS IREF VBN VBB VBP VDDA VSS rcb_bias
XSINK COL VBN VBB BST BSTB VSS rcb_colsink
XSH COL SHR SHRB SHS SHSB HR HS VDDA VSS rcb_sh
XOUT HR HS OUTR OUTS VBP VDDA VSS rcb_outpair
.ends rcb_column
