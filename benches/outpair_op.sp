RecolBoost output pair bench

* supply
VDDA_SRC vdda_s 0 {vdd}
RDDA vdda_s vdda 2

* inputs
* Both at 1.5 V through 1 kohm each, a 100 mV step at 2 us with a 10 ns edge.
VIN in_s 0 PWL(0 1.5 2u 1.5 2.01u 1.6)
RHR in_s hr 1k
RHS in_s hs 1k

* bias
* VBP from a 32/8 diode at 2 uA, as in rcb_bias.
IB vbp 0 2u
XMB vbp vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=32 l=8 ad=16 as=16 pd=65 ps=65

XDUT hr hs outr outs vbp vdda 0 rcb_outpair

* ADC sampling caps
CLR outr 0 1p
CLS outs 0 1p

.tran 2n 5u

* figures
* Offset and output level before the step, gains 2.9 us after it, the difference while both settle.
.control
set num_threads=1
run
meas tran outr0 find v(outr) at=1.9u
meas tran outs0 find v(outs) at=1.9u
meas tran hr0 find v(hr) at=1.9u
meas tran hs0 find v(hs) at=1.9u
meas tran outr1 find v(outr) at=4.9u
meas tran outs1 find v(outs) at=4.9u
meas tran hr1 find v(hr) at=4.9u
meas tran hs1 find v(hs) at=4.9u
meas tran outr2 find v(outr) at=2.04u
meas tran outs2 find v(outs) at=2.04u
let off = (outr0 - outs0)*1000
let offabs = abs(off)
let gr = (outr1 - outr0)/(hr1 - hr0)
let gs = (outs1 - outs0)/(hs1 - hs0)
let step = (outr2 - outs2)*1000
echo "outpair_offset_mv = $&off"
echo "outpair_offset_abs_mv = $&offabs"
echo "outr_v = $&outr0"
echo "outpair_gain_r = $&gr"
echo "outpair_gain_s = $&gs"
echo "outpair_step_diff_mv = $&step"
.endc
.end
