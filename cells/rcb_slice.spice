* RecolBoost column slice
.subckt rcb_slice COL OUTR OUTS VBN VBB VBP BST BSTB SHR SHRB SHS SHSB VDDA VSS
* One column's readout at the column pitch: every line but COL, OUTR and OUTS runs across it.

* sink and boost leg
XSINK COL VBN VBB BST BSTB VSS rcb_colsink
* sample-and-hold
XSH COL SHR SHRB SHS SHSB HR HS VDDA VSS rcb_sh
* output pair
XOUT HR HS OUTR OUTS VBP VDDA VSS rcb_outpair
.ends rcb_slice
