RecolBoost level shifter bench

* supplies
* The shifter's VDL is apart from the buffer's so that its own energy can be read.
VDDA_SRC vdda_s 0 {vdd}
RDDA vdda_s vdda 2
VDL_SRC vdl_s 0 {vlogic}
RDL vdl_s vdl 2
VBUF_SRC vbuf_s 0 {vlogic}
RBUF vbuf_s vbuf 2

* input through a kit buffer, as in the channel
VPULSE pin_s 0 PULSE(0 {vlogic} 20n 0.2n 0.2n 49.8n 100n)
RIN pin_s pin 200
XBUF pin 0 0 vbuf vbuf in sky130_fd_sc_hd__buf_2

XDUT in out outb vdl vdda 0 rcb_ls

* loads, a row line on OUT
* The row line is metal wire, not a MIM, so a plain C stands for its lumped estimate.
CLOUT out 0 1p
CLOUTB outb 0 100f

.tran 0.02n 260n

* figures
.control
set num_threads=1
run
meas tran vdd_v avg v(vdda_s) from=0 to=10n
meas tran vlogic_v avg v(vdl_s) from=0 to=10n
let hv = vdd_v/2
let hl = vlogic_v/2

* measure the delays from IN at half VLOGIC to the outputs at half VDD, second cycle
meas tran t_rise trig v(in) val=$&hl rise=2 targ v(out) val=$&hv rise=2
meas tran t_fall trig v(in) val=$&hl fall=2 targ v(out) val=$&hv fall=2
meas tran tb_rise trig v(in) val=$&hl rise=2 targ v(outb) val=$&hv fall=2
meas tran tb_fall trig v(in) val=$&hl fall=2 targ v(outb) val=$&hv rise=2

* measure the OUT edges, 10 to 90 %
let v10 = 0.1*vdd_v
let v90 = 0.9*vdd_v
meas tran tr_out trig v(out) val=$&v10 rise=2 targ v(out) val=$&v90 rise=2
meas tran tf_out trig v(out) val=$&v90 fall=2 targ v(out) val=$&v10 fall=2

* measure the levels, and the energy of one full cycle with the loads
meas tran out_high_v avg v(out) from=160n to=168n
meas tran out_low_v avg v(out) from=205n to=215n
meas tran qdda integ i(VDDA_SRC) from=110n to=210n
meas tran qdl integ i(VDL_SRC) from=110n to=210n

* measure the idle currents in each state
meas tran ihi_dda avg i(VDDA_SRC) from=160n to=168n
meas tran ihi_dl avg i(VDL_SRC) from=160n to=168n
meas tran ilo_dda avg i(VDDA_SRC) from=205n to=215n
meas tran ilo_dl avg i(VDL_SRC) from=205n to=215n

* take the worse edge or state, in ns, pJ and nA
let dr = t_rise*1e9
let df = t_fall*1e9
let dm = dr
if df > dr
  let dm = df
end
let br = tb_rise*1e9
let bf = tb_fall*1e9
let bm = br
if bf > br
  let bm = bf
end
let e = -(qdda*vdd_v + qdl*vlogic_v)*1e12
let ih = -(ihi_dda + ihi_dl)*1e9
let il = -(ilo_dda + ilo_dl)*1e9
let im = ih
if il > ih
  let im = il
end
let er = tr_out*1e9
let ef = tf_out*1e9
let em = er
if ef > er
  let em = ef
end
echo "ls_delay_rise_ns = $&dr"
echo "ls_delay_fall_ns = $&df"
echo "ls_delay_ns = $&dm"
echo "ls_outb_delay_ns = $&bm"
echo "ls_out_edge_ns = $&em"
echo "ls_energy_pj = $&e"
echo "ls_idle_na = $&im"
.endc
.end
