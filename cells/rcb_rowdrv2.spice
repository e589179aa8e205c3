* RecolBoost pair of row drivers
.subckt rcb_rowdrv2 RST_L0 TX_L0 SEL_L0 RSTH0 TXH0 SELH0 RST_L1 TX_L1 SEL_L1 RSTH1 TXH1 SELH1 VDL
+ VDDA VSS
* Two rows at the 20 um pitch of the drawn pair, row 0 below.
XR0 RST_L0 TX_L0 SEL_L0 RSTH0 TXH0 SELH0 VDL VDDA VSS rcb_rowdrv
XR1 RST_L1 TX_L1 SEL_L1 RSTH1 TXH1 SELH1 VDL VDDA VSS rcb_rowdrv
.ends rcb_rowdrv2
