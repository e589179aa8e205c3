RecolBoost RST driver bench

* supplies
* The driver has its own VDDA source, so that its current is read alone.
VDDA_SRC vdda_s 0 {vdd}
RDDA vdda_s vdda 2
VDRV_SRC vdrv_s 0 {vdd}
RDRV vdrv_s vdrv 2
VDL_SRC vdl_s 0 {vlogic}
RDL vdl_s vdl 2

* input
* A 200 ns RST pulse in each 2 us row, through a kit buffer and a level shifter for a real 3.3 V edge.
VPULSE pin_s 0 PULSE(0 {vlogic} 100n 0.2n 0.2n 199.8n 2u)
RIN pin_s pin 200
XBUF pin 0 0 vdl vdl inl sky130_fd_sc_hd__buf_2
XLS inl in inb vdl vdda 0 rcb_ls
* The shifter's OUTB is unused for RST in the channel, so it carries only a small wire load.
CLINB inb 0 20f

XDUT in vdrv 0 rsth rcb_rstdrv

* row line and one pixel reset transistor, its source on 5 fF for FD
* crow: the row line, 1 pF for 320 columns; the range rows run 0.7 and 1.3 pF.
.param crow=1p
CROW rsth 0 {crow}
XMRST vdda rsth fd 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.25 as=0.25 pd=2 ps=2
CFD fd 0 5f

.tran 0.1n 4.1u

* figures
* From the second row, after one row of start-up. B is the n-well of the boosted PMOS.
.control
set num_threads=1
run
meas tran vdd_v avg v(vdda_s) from=0 to=50n
let hv = vdd_v/2
meas tran t_in_r when v(in)=$&hv rise=2
meas tran t_in_f when v(in)=$&hv fall=2
meas tran rsth_high_v find v(rsth) at=$&t_in_f
meas tran rsth_max_v max v(rsth) from=0 to=4.1u
let tl0 = t_in_f + 100n
meas tran rsth_low_v max v(rsth) from=$&tl0 to=4.05u
meas tran rsth_min_v min v(rsth) from=0 to=4.1u
let tp0 = t_in_r - 20n
let tp1 = tp0 + 2u
meas tran qdrv integ i(VDRV_SRC) from=$&tp0 to=$&tp1
let bu = vdd_v - v(xdut.b)
meas tran rstdrv_b_under_v max bu from=$&tp0 to=$&tp1
meas tran rstdrv_b_max_v max v(xdut.b) from=0 to=4.1u
* stress bound
* The largest difference between any two of the driver's nodes at one time, the highest node less
* the lowest, so an upper bound of every terminal pair (gate, drain, source, body) of every device.
* Its nodes: VDDA, VSS, IN, RSTH and every inner net on metal. The series nodes NS, LS1, PS1 and ES1
* (diffusion between two gates) lie between their stacks' levels and are left out.
let smax = v(rsth)
let smin = v(rsth)
foreach nd vdrv in xdut.b xdut.d xdut.g3 xdut.g4 xdut.dlb xdut.dl xdut.dli xdut.n1 xdut.ib xdut.p1 xdut.lb xdut.da xdut.dc xdut.en xdut.ei xdut.eb
  let smax = (smax + v($nd) + abs(smax - v($nd)))/2
  let smin = (smin + v($nd) - abs(smin - v($nd)))/2
end
let smin = (smin - abs(smin))/2
let spread = smax - smin
meas tran rstdrv_stress_v max spread from=0 to=4.1u
let lift = rsth_high_v - vdd_v
let vlh = vdd_v + 0.5*lift
meas tran t_lift when v(rsth)=$&vlh rise=2
let t40 = t_lift + 40n
meas tran rsth_p40 find v(rsth) at=$&t40
let v10 = 0.1*vdd_v
meas tran t_off when v(rsth)=$&v10 fall=2
let toff = (t_off - t_in_f)*1e9
let droop = (rsth_p40 - rsth_high_v)*1e3
let iavg = -qdrv/2u*1e6
let tln = (t_lift - t_in_r)*1e9
echo "rsth_lift_v = $&lift"
echo "rsth_droop_mv = $&droop"
echo "rstdrv_iavg_ua = $&iavg"
echo "rstdrv_lift_ns = $&tln"
echo "rstdrv_off_ns = $&toff"
.endc
.end
