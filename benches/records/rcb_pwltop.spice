* rcb_pwltop: the channel benches' common top with PWL controls in place of the sequencer (not part of
* the IP). Supplies as in rcb_top.spice.
.include rcb_pwlseq.spice
.include ../rcb_harness.spice
VDDA vdda_s 0 {vdd}
RDDA vdda_s vdda 0.5
VDL vdl_s 0 {vlogic}
RDL vdl_s vdl 0.5
VDLS vdls_s 0 {vlogic}
RDLS vdls_s vdls 0.5
CDDA vdda 0 100p
CDL vdl 0 20p
CDLS vdls 0 20p
XSEQ rst_l tx_l sel_l bst_l shr_l shs_l vdls 0 rcb_pwlseq blen={blen} txshift={txshift}
