* RecolBoost row driver tile
.subckt rcb_rowdrv_tile RST_L0 TX_L0 SEL_L0 RSTH0 TXH0 SELH0 RST_L1 TX_L1 SEL_L1 RSTH1 TXH1 SELH1
+ RST_L2 TX_L2 SEL_L2 RSTH2 TXH2 SELH2 VDL VDDA VSS
* Three rows abutted, rows 0 to 2 from the bottom.
X0 RST_L0 TX_L0 SEL_L0 RSTH0 TXH0 SELH0 VDL VDDA VSS rcb_rowdrv
X1 RST_L1 TX_L1 SEL_L1 RSTH1 TXH1 SELH1 VDL VDDA VSS rcb_rowdrv
X2 RST_L2 TX_L2 SEL_L2 RSTH2 TXH2 SELH2 VDL VDDA VSS rcb_rowdrv
.ends rcb_rowdrv_tile
