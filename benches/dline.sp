* detector delay line pair and sense amplifiers
.param tclk=1.25n supply=1 len=0 fine=0 ref_thr=2 det_thr=0
.param b_l0={len-2*floor(len/2)} b_l1={floor(len/2)-2*floor(len/4)} b_l2={floor(len/4)}
.param b_f0={fine-2*floor(fine/2)} b_f1={floor(fine/2)-2*floor(fine/4)} b_f2={floor(fine/4)-2*floor(fine/8)} b_f3={floor(fine/8)-2*floor(fine/16)} b_f4={floor(fine/16)}
.param r_t0={ref_thr-2*floor(ref_thr/2)} r_t1={floor(ref_thr/2)-2*floor(ref_thr/4)} r_t2={floor(ref_thr/4)}
.param d_t0={det_thr-2*floor(det_thr/2)} d_t1={floor(det_thr/2)-2*floor(det_thr/4)} d_t2={floor(det_thr/4)}

* SUPPLIES
vdda vdda 0 {vdd}
vtile vtile 0 {vtile*supply}

* PH0 THROUGH 50 OHM
vclk clk_source 0 pulse(0 {vdd} 0.1n 60p 60p {tclk/2-60p} {tclk})
rclk clk_source clk 50

* CODES
* Static codes come through 1 kohm, about the output resistance of a small logic cell.
vlen0 len0_source 0 {vdd*b_l0}
vlen1 len1_source 0 {vdd*b_l1}
vlen2 len2_source 0 {vdd*b_l2}
rlen0 len0_source len0 1k
rlen1 len1_source len1 1k
rlen2 len2_source len2 1k
vfine0 fine0_source 0 {vdd*b_f0}
vfine1 fine1_source 0 {vdd*b_f1}
vfine2 fine2_source 0 {vdd*b_f2}
vfine3 fine3_source 0 {vdd*b_f3}
vfine4 fine4_source 0 {vdd*b_f4}
rfine0 fine0_source fine0 1k
rfine1 fine1_source fine1 1k
rfine2 fine2_source fine2 1k
rfine3 fine3_source fine3 1k
rfine4 fine4_source fine4 1k
vref_thr0 ref_thr0 0 {vdd*r_t0}
vref_thr1 ref_thr1 0 {vdd*r_t1}
vref_thr2 ref_thr2 0 {vdd*r_t2}
vdet_thr0 det_thr0 0 {vdd*d_t0}
vdet_thr1 det_thr1 0 {vdd*d_t1}
vdet_thr2 det_thr2 0 {vdd*d_t2}
vtrim_ref ref_trim_mid 0 {vdd}
vtrim_off trim_off 0 0

* REFERENCE LINE, TRIM AT MID SCALE
xref clk ref_out ref_launch len0 len1 len2 fine0 fine1 fine2 fine3 fine4 ref_thr0 ref_thr1 ref_thr2 trim_off trim_off trim_off ref_trim_mid vtile vdda 0 wale_dline
xref_pd ref_out ref_launch clk ref_late vdda 0 wale_sapd

* DETECT LINE
xdet clk det_out det_launch len0 len1 len2 fine0 fine1 fine2 fine3 fine4 det_thr0 det_thr1 det_thr2 trim_off trim_off trim_off ref_trim_mid vtile vdda 0 wale_dline
xdet_pd det_out det_launch clk det_late vdda 0 wale_sapd

* SYNCHRONIZER INPUT LOADS
XMPref_load ref_sync ref_late vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNref_load ref_sync ref_late 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPdet_load det_sync det_late vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNdet_load det_sync det_late 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

.ic v(xref.q)=0 v(xdet.q)=0
.options method=trap
.tran 25p 22n

.control
set num_threads=1

* CASE SHORTEST
alterparam tclk=2.5n
alterparam len=0
alterparam fine=0
alterparam ref_thr=0
alterparam det_thr=0
alterparam supply=1
reset
run
meas tran ref_rise when v(ref_out)=0.9 rise=3
meas tran ref_fall when v(ref_out)=0.9 fall=3
meas tran det_rise when v(det_out)=0.9 rise=3
meas tran det_fall when v(det_out)=0.9 fall=3
meas tran launch_rise when v(ref_launch)=0.9 rise=3
meas tran launch_fall when v(ref_launch)=0.9 fall=3
meas tran dlaunch_rise when v(det_launch)=0.9 rise=3
meas tran dlaunch_fall when v(det_launch)=0.9 fall=3
let ref_delay = (ref_rise - launch_rise + ref_fall - launch_fall) / 2
let det_delay = (det_rise - dlaunch_rise + det_fall - dlaunch_fall) / 2
echo "shortest_ref_ns = $&ref_delay"
echo "shortest_det_ns = $&det_delay"
meas tran ref_late_end find v(ref_late) at=21.9n
meas tran det_late_end find v(det_late) at=21.9n
echo "shortest_ref_late = $&ref_late_end"
echo "shortest_det_late = $&det_late_end"

* CASE LEN1
alterparam tclk=2.5n
alterparam len=1
alterparam fine=0
alterparam ref_thr=0
alterparam det_thr=0
alterparam supply=1
reset
run
meas tran ref_rise when v(ref_out)=0.9 rise=3
meas tran ref_fall when v(ref_out)=0.9 fall=3
meas tran det_rise when v(det_out)=0.9 rise=3
meas tran det_fall when v(det_out)=0.9 fall=3
meas tran launch_rise when v(ref_launch)=0.9 rise=3
meas tran launch_fall when v(ref_launch)=0.9 fall=3
meas tran dlaunch_rise when v(det_launch)=0.9 rise=3
meas tran dlaunch_fall when v(det_launch)=0.9 fall=3
let ref_delay = (ref_rise - launch_rise + ref_fall - launch_fall) / 2
let det_delay = (det_rise - dlaunch_rise + det_fall - dlaunch_fall) / 2
echo "len1_ref_ns = $&ref_delay"
echo "len1_det_ns = $&det_delay"
meas tran ref_late_end find v(ref_late) at=21.9n
meas tran det_late_end find v(det_late) at=21.9n
echo "len1_ref_late = $&ref_late_end"
echo "len1_det_late = $&det_late_end"

* CASE FINE1
alterparam tclk=2.5n
alterparam len=0
alterparam fine=1
alterparam ref_thr=0
alterparam det_thr=0
alterparam supply=1
reset
run
meas tran ref_rise when v(ref_out)=0.9 rise=3
meas tran ref_fall when v(ref_out)=0.9 fall=3
meas tran det_rise when v(det_out)=0.9 rise=3
meas tran det_fall when v(det_out)=0.9 fall=3
meas tran launch_rise when v(ref_launch)=0.9 rise=3
meas tran launch_fall when v(ref_launch)=0.9 fall=3
meas tran dlaunch_rise when v(det_launch)=0.9 rise=3
meas tran dlaunch_fall when v(det_launch)=0.9 fall=3
let ref_delay = (ref_rise - launch_rise + ref_fall - launch_fall) / 2
let det_delay = (det_rise - dlaunch_rise + det_fall - dlaunch_fall) / 2
echo "fine1_ref_ns = $&ref_delay"
echo "fine1_det_ns = $&det_delay"
meas tran ref_late_end find v(ref_late) at=21.9n
meas tran det_late_end find v(det_late) at=21.9n
echo "fine1_ref_late = $&ref_late_end"
echo "fine1_det_late = $&det_late_end"

* CASE LONGEST
alterparam tclk=2.5n
alterparam len=7
alterparam fine=31
alterparam ref_thr=0
alterparam det_thr=0
alterparam supply=1
reset
run
meas tran ref_rise when v(ref_out)=0.9 rise=3
meas tran ref_fall when v(ref_out)=0.9 fall=3
meas tran det_rise when v(det_out)=0.9 rise=3
meas tran det_fall when v(det_out)=0.9 fall=3
meas tran launch_rise when v(ref_launch)=0.9 rise=3
meas tran launch_fall when v(ref_launch)=0.9 fall=3
meas tran dlaunch_rise when v(det_launch)=0.9 rise=3
meas tran dlaunch_fall when v(det_launch)=0.9 fall=3
let ref_delay = (ref_rise - launch_rise + ref_fall - launch_fall) / 2
let det_delay = (det_rise - dlaunch_rise + det_fall - dlaunch_fall) / 2
echo "longest_ref_ns = $&ref_delay"
echo "longest_det_ns = $&det_delay"
meas tran ref_late_end find v(ref_late) at=21.9n
meas tran det_late_end find v(det_late) at=21.9n
echo "longest_ref_late = $&ref_late_end"
echo "longest_det_late = $&det_late_end"

* CASE THR2
alterparam tclk=2.5n
alterparam len=3
alterparam fine=8
alterparam ref_thr=2
alterparam det_thr=0
alterparam supply=1
reset
run
meas tran ref_rise when v(ref_out)=0.9 rise=3
meas tran ref_fall when v(ref_out)=0.9 fall=3
meas tran det_rise when v(det_out)=0.9 rise=3
meas tran det_fall when v(det_out)=0.9 fall=3
meas tran launch_rise when v(ref_launch)=0.9 rise=3
meas tran launch_fall when v(ref_launch)=0.9 fall=3
meas tran dlaunch_rise when v(det_launch)=0.9 rise=3
meas tran dlaunch_fall when v(det_launch)=0.9 fall=3
let ref_delay = (ref_rise - launch_rise + ref_fall - launch_fall) / 2
let det_delay = (det_rise - dlaunch_rise + det_fall - dlaunch_fall) / 2
echo "thr2_ref_ns = $&ref_delay"
echo "thr2_det_ns = $&det_delay"
meas tran ref_late_end find v(ref_late) at=21.9n
meas tran det_late_end find v(det_late) at=21.9n
echo "thr2_ref_late = $&ref_late_end"
echo "thr2_det_late = $&det_late_end"

* CASE THR4
alterparam tclk=2.5n
alterparam len=3
alterparam fine=8
alterparam ref_thr=4
alterparam det_thr=0
alterparam supply=1
reset
run
meas tran ref_rise when v(ref_out)=0.9 rise=3
meas tran ref_fall when v(ref_out)=0.9 fall=3
meas tran det_rise when v(det_out)=0.9 rise=3
meas tran det_fall when v(det_out)=0.9 fall=3
meas tran launch_rise when v(ref_launch)=0.9 rise=3
meas tran launch_fall when v(ref_launch)=0.9 fall=3
meas tran dlaunch_rise when v(det_launch)=0.9 rise=3
meas tran dlaunch_fall when v(det_launch)=0.9 fall=3
let ref_delay = (ref_rise - launch_rise + ref_fall - launch_fall) / 2
let det_delay = (det_rise - dlaunch_rise + det_fall - dlaunch_fall) / 2
echo "thr4_ref_ns = $&ref_delay"
echo "thr4_det_ns = $&det_delay"
meas tran ref_late_end find v(ref_late) at=21.9n
meas tran det_late_end find v(det_late) at=21.9n
echo "thr4_ref_late = $&ref_late_end"
echo "thr4_det_late = $&det_late_end"

* CASE DROOP2P5
alterparam tclk=2.5n
alterparam len=3
alterparam fine=8
alterparam ref_thr=0
alterparam det_thr=0
alterparam supply=0.975
reset
run
meas tran ref_rise when v(ref_out)=0.9 rise=3
meas tran ref_fall when v(ref_out)=0.9 fall=3
meas tran det_rise when v(det_out)=0.9 rise=3
meas tran det_fall when v(det_out)=0.9 fall=3
meas tran launch_rise when v(ref_launch)=0.9 rise=3
meas tran launch_fall when v(ref_launch)=0.9 fall=3
meas tran dlaunch_rise when v(det_launch)=0.9 rise=3
meas tran dlaunch_fall when v(det_launch)=0.9 fall=3
let ref_delay = (ref_rise - launch_rise + ref_fall - launch_fall) / 2
let det_delay = (det_rise - dlaunch_rise + det_fall - dlaunch_fall) / 2
echo "droop2p5_ref_ns = $&ref_delay"
echo "droop2p5_det_ns = $&det_delay"
meas tran ref_late_end find v(ref_late) at=21.9n
meas tran det_late_end find v(det_late) at=21.9n
echo "droop2p5_ref_late = $&ref_late_end"
echo "droop2p5_det_late = $&det_late_end"

* CASE DROOP5
alterparam tclk=2.5n
alterparam len=3
alterparam fine=8
alterparam ref_thr=0
alterparam det_thr=0
alterparam supply=0.95
reset
run
meas tran ref_rise when v(ref_out)=0.9 rise=3
meas tran ref_fall when v(ref_out)=0.9 fall=3
meas tran det_rise when v(det_out)=0.9 rise=3
meas tran det_fall when v(det_out)=0.9 fall=3
meas tran launch_rise when v(ref_launch)=0.9 rise=3
meas tran launch_fall when v(ref_launch)=0.9 fall=3
meas tran dlaunch_rise when v(det_launch)=0.9 rise=3
meas tran dlaunch_fall when v(det_launch)=0.9 fall=3
let ref_delay = (ref_rise - launch_rise + ref_fall - launch_fall) / 2
let det_delay = (det_rise - dlaunch_rise + det_fall - dlaunch_fall) / 2
echo "droop5_ref_ns = $&ref_delay"
echo "droop5_det_ns = $&det_delay"
meas tran ref_late_end find v(ref_late) at=21.9n
meas tran det_late_end find v(det_late) at=21.9n
echo "droop5_ref_late = $&ref_late_end"
echo "droop5_det_late = $&det_late_end"

* CASE BELOW
alterparam tclk=1.25n
alterparam len=0
alterparam fine=0
alterparam ref_thr=0
alterparam det_thr=0
alterparam supply=1
reset
run
meas tran ref_rise when v(ref_out)=0.9 rise=3
meas tran ref_fall when v(ref_out)=0.9 fall=3
meas tran det_rise when v(det_out)=0.9 rise=3
meas tran det_fall when v(det_out)=0.9 fall=3
meas tran launch_rise when v(ref_launch)=0.9 rise=3
meas tran launch_fall when v(ref_launch)=0.9 fall=3
meas tran dlaunch_rise when v(det_launch)=0.9 rise=3
meas tran dlaunch_fall when v(det_launch)=0.9 fall=3
let ref_delay = (ref_rise - launch_rise + ref_fall - launch_fall) / 2
let det_delay = (det_rise - dlaunch_rise + det_fall - dlaunch_fall) / 2
echo "below_ref_ns = $&ref_delay"
echo "below_det_ns = $&det_delay"
meas tran ref_late_end find v(ref_late) at=21.9n
meas tran det_late_end find v(det_late) at=21.9n
echo "below_ref_late = $&ref_late_end"
echo "below_det_late = $&det_late_end"

* CASE ABOVE
alterparam tclk=1.25n
alterparam len=0
alterparam fine=31
alterparam ref_thr=0
alterparam det_thr=0
alterparam supply=1
reset
run
meas tran ref_rise when v(ref_out)=0.9 rise=3
meas tran ref_fall when v(ref_out)=0.9 fall=3
meas tran det_rise when v(det_out)=0.9 rise=3
meas tran det_fall when v(det_out)=0.9 fall=3
meas tran launch_rise when v(ref_launch)=0.9 rise=3
meas tran launch_fall when v(ref_launch)=0.9 fall=3
meas tran dlaunch_rise when v(det_launch)=0.9 rise=3
meas tran dlaunch_fall when v(det_launch)=0.9 fall=3
let ref_delay = (ref_rise - launch_rise + ref_fall - launch_fall) / 2
let det_delay = (det_rise - dlaunch_rise + det_fall - dlaunch_fall) / 2
echo "above_ref_ns = $&ref_delay"
echo "above_det_ns = $&det_delay"
meas tran ref_late_end find v(ref_late) at=21.9n
meas tran det_late_end find v(det_late) at=21.9n
echo "above_ref_late = $&ref_late_end"
echo "above_det_late = $&det_late_end"

* POWER AT 800 MHZ, LEN 0 AND FINE 31
meas tran vdda_current avg i(vdda) from=6n to=16n
meas tran vtile_current avg i(vtile) from=6n to=16n
meas tran vdda_level avg v(vdda) from=6n to=16n
meas tran vtile_level avg v(vtile) from=6n to=16n
let power_mw = -1000 * (vdda_current * vdda_level + vtile_current * vtile_level)
echo "power_mw = $&power_mw"
.endc
.end
