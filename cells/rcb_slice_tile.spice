* RecolBoost slice tile
.subckt rcb_slice_tile COL1 COL2 COL3 OUTR1 OUTR2 OUTR3 OUTS1 OUTS2 OUTS3 VBN VBB VBP BST BSTB
+ SHR SHRB SHS SHSB VDDA VSS
* Three slices abutted at the 20 um pitch, sharing every line but their columns and outputs.

X1 COL1 OUTR1 OUTS1 VBN VBB VBP BST BSTB SHR SHRB SHS SHSB VDDA VSS rcb_slice
X2 COL2 OUTR2 OUTS2 VBN VBB VBP BST BSTB SHR SHRB SHS SHSB VDDA VSS rcb_slice
X3 COL3 OUTR3 OUTS3 VBN VBB VBP BST BSTB SHR SHRB SHS SHSB VDDA VSS rcb_slice
.ends rcb_slice_tile
