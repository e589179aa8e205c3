* RecolBoost readout column in the array
.subckt rcb_column IREF RST_L TX_L SEL_L BST_L SHR_L SHS_L PD PDO PIXCOL COL RSTH TXH SELH OUTR OUTS
+ VDDA VDDO VDDR VDLR VDDC VDLC VSS
* One column of the array with its row's driver and the array's controls, joined by the array's lines
* (bench loads in benches/rcb_array.spice). The 320 columns read at two edges, 160 slices at each; the
* controls drive a set of lines along each edge. The pixel under test sits at the far end of its row
* lines and its slice at the far end of its edge's lines; the other 159 columns of its edge and the 160 of
* the other edge hang in the middle of theirs. Supplies: VDDA this column, VDDO the other columns, VDDR
* and VDLR the row driver, VDDC and VDLC the controls.

* row driver
XRD RST_L TX_L SEL_L RSTD TXD SELD VDLR VDDR VSS rcb_rowdrv
XLRST RSTD RSTM RSTH VSS rcb_line
XLTX TXD TXM TXH VSS rcb_line
XLSEL SELD SELM SELH VSS rcb_line

* array controls
XCTL IREF BST_L SHR_L SHS_L VBN VBB VBP BST BSTB SHR SHRB SHS SHSB VDLC VDDC VSS rcb_ctrl

* this column's edge
XAVBN VBN VBNA VBNF VSS rcb_line
XAVBB VBB VBBA VBBF VSS rcb_line w=4 c=0.8p
XAVBP VBP VBPA VBPF VSS rcb_line
XABST BST BSTA BSTF VSS rcb_line
XABSTB BSTB BSTBA BSTBF VSS rcb_line
XASHR SHR SHRA SHRF VSS rcb_line3
XASHRB SHRB SHRBA SHRBF VSS rcb_line3
XASHS SHS SHSA SHSF VSS rcb_line3
XASHSB SHSB SHSBA SHSBF VSS rcb_line3
* VSS from the controls' end; this column's VDDA on its own copy of the rail
XASS VSS VSSA VSSF rcb_rail
XADO VDDO VDDOA VDDOF rcb_rail
XADA VDDA VDDAM VDDAF rcb_rail

* the other edge
XBVBN VBN B_VBN B_VBNF VSS rcb_line
XBVBB VBB B_VBB B_VBBF VSS rcb_line w=4 c=0.8p
XBVBP VBP B_VBP B_VBPF VSS rcb_line
XBBST BST B_BST B_BSTF VSS rcb_line
XBBSTB BSTB B_BSTB B_BSTBF VSS rcb_line
XBSHR SHR B_SHR B_SHRF VSS rcb_line3
XBSHRB SHRB B_SHRB B_SHRBF VSS rcb_line3
XBSHS SHS B_SHS B_SHSF VSS rcb_line3
XBSHSB SHSB B_SHSB B_SHSBF VSS rcb_line3
XBSS VSS B_VSS B_VSSF rcb_rail
XBDO VDDO B_VDDO B_VDDOF rcb_rail

* the column under test
XPIX PIXCOL RSTH TXH SELH PD VDDA VSS rcb_pixel
XWIRE PIXCOL COL VSS rcb_colwire
XSL COL OUTR OUTS VBNF VBBF VBPF BSTF BSTBF SHRF SHRBF SHSF SHSBF VDDAF VSSF rcb_slice

* the other columns
* One photodiode model stands for all 319 and the two replicas (benches): every group's transfer gates
* take from its PD, each in proportion to its size.
XOTA PDO RSTM TXM SELM VBNA VBBA VBPA BSTA BSTBA SHRA SHRBA SHSA SHSBA VDDOA VSSA
+ rcb_others n=159
XOTB PDO RSTM TXM SELM B_VBN B_VBB B_VBP B_BST B_BSTB B_SHR B_SHRB B_SHS B_SHSB B_VDDO B_VSS
+ rcb_others n=160

* near and far replicas
* One column of the bench's own schematic devices at the controls' end of this edge's lines and one at
* the far end beside the column under test: the near-to-far spread of the sink current and CDS gain.
XNEAR PDO RSTD TXD SELD VBN VBB VBP BST BSTB SHR SHRB SHS SHSB VDDO VSS rcb_others n=1
XFAR PDO RSTH TXH SELH VBNF VBBF VBPF BSTF BSTBF SHRF SHRBF SHSF SHSBF VDDOF VSSF rcb_others n=1
.ends rcb_column
