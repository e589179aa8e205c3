* RecolBoost array controls
.subckt rcb_ctrl IREF BST_L SHR_L SHS_L VBN VBB VBP BST BSTB SHR SHRB SHS SHSB VDL VDDA VSS
* Placed once: the bias, the BST, SHR and SHS shifters and their line drivers for every slice.

* bias
XBIAS IREF VBN VBB VBP VDDA VSS rcb_bias

* VBB edge charge
* Every BST edge connects 320 slices' boost gates (~10 pC) to VBB. Each slice's own ~2 pF of VBB
* decoupling gives its gates that charge at the edge, and the bias's VBB branch restores it between
* edges; the controls carry none.

* shifters
XLBST BST_L BST0 BSTB0 VDL VDDA VSS rcb_ls
XLSHR SHR_L SHR0 SHRB0 VDL VDDA VSS rcb_ls
XLSHS SHS_L SHS0 SHSB0 VDL VDDA VSS rcb_ls

* line drivers
XDBST BST0 BST VDDA VSS rcb_linedrv
XDBSTB BSTB0 BSTB VDDA VSS rcb_linedrv
XDSHR SHR0 SHR VDDA VSS rcb_linedrv
XDSHRB SHRB0 SHRB VDDA VSS rcb_linedrv
XDSHS SHS0 SHS VDDA VSS rcb_linedrv
XDSHSB SHSB0 SHSB VDDA VSS rcb_linedrv
.ends rcb_ctrl
