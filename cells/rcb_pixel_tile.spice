* RecolBoost pixel tile
.subckt rcb_pixel_tile COL1 COL2 COL3 RST TX SEL PD1 PD2 PD3 VDDA VSS
* Three pixels abutted at the 10 um pitch, sharing their row lines and rails.

X1 COL1 RST TX SEL PD1 VDDA VSS rcb_pixel
X2 COL2 RST TX SEL PD2 VDDA VSS rcb_pixel
X3 COL3 RST TX SEL PD3 VDDA VSS rcb_pixel
.ends rcb_pixel_tile
