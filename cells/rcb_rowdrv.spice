* RecolBoost row driver
.subckt rcb_rowdrv RST_L TX_L SEL_L RSTH TXH SELH VDL VDDA VSS
* One row's drivers at the row pitch, along the array's edge.

* RST: shifter and bootstrapped driver
XLRST RST_L RSTS RSTSB VDL VDDA VSS rcb_ls
XRD RSTS VDDA VSS RSTH rcb_rstdrv
* TX and SEL shifters
XLTX TX_L TXH TXB VDL VDDA VSS rcb_ls
XLSEL SEL_L SELH SELB VDL VDDA VSS rcb_ls
.ends rcb_rowdrv
