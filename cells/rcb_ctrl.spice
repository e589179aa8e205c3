* RecolBoost array controls
.subckt rcb_ctrl IREF BST_L SHR_L SHS_L VBN VBB VBP BST BSTB SHR SHRB SHS SHSB VDL VDDA VSS
* Placed once: the bias and the BST, SHR and SHS shifters for every slice.

* bias
XBIAS IREF VBN VBB VBP VDDA VSS rcb_bias
* shifters
XLBST BST_L BST BSTB VDL VDDA VSS rcb_ls
XLSHR SHR_L SHR SHRB VDL VDDA VSS rcb_ls
XLSHS SHS_L SHS SHSB VDL VDDA VSS rcb_ls
.ends rcb_ctrl
