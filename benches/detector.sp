* wale_dline pair and wale_sapd pair under a co-simulated DLL and droop controller
.param tclk=2.5n stop=400n max_step=25p hold=6 slow=0 go=0 droop30=0 lock_len=0 lock_fine=0
.param thr2_len=0 thr2_fine=0 thr4_len=0 thr4_fine=0 ramp_code=0 check_shorter=0
.param shorter_scale=0 shorter_ramp=0
.param thr2_relative=0 thr4_relative=0
.func bit(value, position) {vdd*(floor(value/2**position) - 2*floor(value/2**(position+1)))}

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* SUPPLIES
* The controller sets the droop in steps of 0.05% on the rising edge of ph0.
* vtile reaches the lines through the grid resistance into the tile's
* decoupling, so a step arrives within a few picoseconds.
vdda vdda 0 {vdd}
btile tilesource 0 v = {vtile} * (1 - 0.0005 * (v(droop0) + 2 * v(droop1) + 4 * v(droop2) + 8 * v(droop3)
+ + 16 * v(droop4) + 32 * v(droop5) + 64 * v(droop6) + 128 * v(droop7) + 256 * v(droop8) + 512 * v(droop9)))
rtile tilesource vtile 0.5
ctile vtile 0 20p

* PH0 THROUGH 50 OHM
vclk clksource 0 pulse(0 {vdd} 1n 60p 60p {tclk/2-60p} {tclk})
rclk clksource clk 50

* LINES AND SENSE AMPLIFIERS
* Connected as in wale_top: the reference line carries the threshold code with
* its trim at mid scale, the detect line has the threshold off and is trimmed.
xref clk ref_out ref_launch len0 len1 len2 len3 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7
+ thr0 thr1 thr2 0 0 0 0 vdda vtile vdda 0 wale_dline
xdet clk det_out det_launch len0 len1 len2 len3 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7
+ 0 0 0 trim0 trim1 trim2 trim3 trim4 vtile vdda 0 wale_dline
xref_pd ref_out ref_launch clk ref_late vdda 0 wale_sapd
xdet_pd det_out det_launch clk det_late vdda 0 wale_sapd

* SYNCHRONIZER INPUT LOADS
XMPref_sync ref_sync ref_late vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNref_sync ref_sync ref_late 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPdet_sync det_sync det_late vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNdet_sync det_sync det_late 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
cwire_ref_late ref_late 0 6f
cwire_det_late det_late 0 6f

* SETUP OF THE RUN
* Constant inputs of the controller. The table's hold in cycles and the extra
* settling launch of a short period (slow) are set with the deck. go, the start
* codes of the searches, whether a relock start is a drop from the first lock
* (relative), whether the shorter length is read, the trip per code of drop
* (ramp_code) and the step and trip per code at the shorter length are set by
* the bench when the table is read.
vset_thr2_relative thr2_relative 0 {bit(thr2_relative,0)}
vset_thr4_relative thr4_relative 0 {bit(thr4_relative,0)}
vset_thr4_len3 thr4_len3 0 {bit(thr4_len,3)}
vset_thr4_len2 thr4_len2 0 {bit(thr4_len,2)}
vset_thr4_len1 thr4_len1 0 {bit(thr4_len,1)}
vset_thr4_len0 thr4_len0 0 {bit(thr4_len,0)}
vset_thr4_fine7 thr4_fine7 0 {bit(thr4_fine,7)}
vset_thr4_fine6 thr4_fine6 0 {bit(thr4_fine,6)}
vset_thr4_fine5 thr4_fine5 0 {bit(thr4_fine,5)}
vset_thr4_fine4 thr4_fine4 0 {bit(thr4_fine,4)}
vset_thr4_fine3 thr4_fine3 0 {bit(thr4_fine,3)}
vset_thr4_fine2 thr4_fine2 0 {bit(thr4_fine,2)}
vset_thr4_fine1 thr4_fine1 0 {bit(thr4_fine,1)}
vset_thr4_fine0 thr4_fine0 0 {bit(thr4_fine,0)}
vset_ramp_code7 ramp_code7 0 {bit(ramp_code,7)}
vset_ramp_code6 ramp_code6 0 {bit(ramp_code,6)}
vset_ramp_code5 ramp_code5 0 {bit(ramp_code,5)}
vset_ramp_code4 ramp_code4 0 {bit(ramp_code,4)}
vset_ramp_code3 ramp_code3 0 {bit(ramp_code,3)}
vset_ramp_code2 ramp_code2 0 {bit(ramp_code,2)}
vset_ramp_code1 ramp_code1 0 {bit(ramp_code,1)}
vset_ramp_code0 ramp_code0 0 {bit(ramp_code,0)}
vset_check_shorter check_shorter 0 {bit(check_shorter,0)}
vset_shorter_scale7 shorter_scale7 0 {bit(shorter_scale,7)}
vset_shorter_scale6 shorter_scale6 0 {bit(shorter_scale,6)}
vset_shorter_scale5 shorter_scale5 0 {bit(shorter_scale,5)}
vset_shorter_scale4 shorter_scale4 0 {bit(shorter_scale,4)}
vset_shorter_scale3 shorter_scale3 0 {bit(shorter_scale,3)}
vset_shorter_scale2 shorter_scale2 0 {bit(shorter_scale,2)}
vset_shorter_scale1 shorter_scale1 0 {bit(shorter_scale,1)}
vset_shorter_scale0 shorter_scale0 0 {bit(shorter_scale,0)}
vset_shorter_ramp7 shorter_ramp7 0 {bit(shorter_ramp,7)}
vset_shorter_ramp6 shorter_ramp6 0 {bit(shorter_ramp,6)}
vset_shorter_ramp5 shorter_ramp5 0 {bit(shorter_ramp,5)}
vset_shorter_ramp4 shorter_ramp4 0 {bit(shorter_ramp,4)}
vset_shorter_ramp3 shorter_ramp3 0 {bit(shorter_ramp,3)}
vset_shorter_ramp2 shorter_ramp2 0 {bit(shorter_ramp,2)}
vset_shorter_ramp1 shorter_ramp1 0 {bit(shorter_ramp,1)}
vset_shorter_ramp0 shorter_ramp0 0 {bit(shorter_ramp,0)}
vset_slow slow 0 {bit(slow,0)}
vset_go go 0 {bit(go,0)}
vset_droop30 droop30 0 {bit(droop30,0)}
vset_hold3 hold3 0 {bit(hold,3)}
vset_hold2 hold2 0 {bit(hold,2)}
vset_hold1 hold1 0 {bit(hold,1)}
vset_hold0 hold0 0 {bit(hold,0)}
vset_lock_len3 lock_len3 0 {bit(lock_len,3)}
vset_lock_len2 lock_len2 0 {bit(lock_len,2)}
vset_lock_len1 lock_len1 0 {bit(lock_len,1)}
vset_lock_len0 lock_len0 0 {bit(lock_len,0)}
vset_lock_fine7 lock_fine7 0 {bit(lock_fine,7)}
vset_lock_fine6 lock_fine6 0 {bit(lock_fine,6)}
vset_lock_fine5 lock_fine5 0 {bit(lock_fine,5)}
vset_lock_fine4 lock_fine4 0 {bit(lock_fine,4)}
vset_lock_fine3 lock_fine3 0 {bit(lock_fine,3)}
vset_lock_fine2 lock_fine2 0 {bit(lock_fine,2)}
vset_lock_fine1 lock_fine1 0 {bit(lock_fine,1)}
vset_lock_fine0 lock_fine0 0 {bit(lock_fine,0)}
vset_thr2_len3 thr2_len3 0 {bit(thr2_len,3)}
vset_thr2_len2 thr2_len2 0 {bit(thr2_len,2)}
vset_thr2_len1 thr2_len1 0 {bit(thr2_len,1)}
vset_thr2_len0 thr2_len0 0 {bit(thr2_len,0)}
vset_thr2_fine7 thr2_fine7 0 {bit(thr2_fine,7)}
vset_thr2_fine6 thr2_fine6 0 {bit(thr2_fine,6)}
vset_thr2_fine5 thr2_fine5 0 {bit(thr2_fine,5)}
vset_thr2_fine4 thr2_fine4 0 {bit(thr2_fine,4)}
vset_thr2_fine3 thr2_fine3 0 {bit(thr2_fine,3)}
vset_thr2_fine2 thr2_fine2 0 {bit(thr2_fine,2)}
vset_thr2_fine1 thr2_fine1 0 {bit(thr2_fine,1)}
vset_thr2_fine0 thr2_fine0 0 {bit(thr2_fine,0)}

* CONTROLLER
* The first node of each d_cosim vector is its top bit, and the vectors come in
* the order that benches/detector.mk checks. The codes come through 1 kohm,
* about a small logic cell's output resistance.
asense [det_late ref_late clk] [sense_det sense_ref sense_clk] bridge_in
asetup [thr2_relative thr4_relative thr4_len3 thr4_len2 thr4_len1 thr4_len0 thr4_fine7 thr4_fine6
+ thr4_fine5 thr4_fine4 thr4_fine3 thr4_fine2 thr4_fine1 thr4_fine0 ramp_code7 ramp_code6 ramp_code5
+ ramp_code4 ramp_code3 ramp_code2 ramp_code1 ramp_code0 check_shorter shorter_scale7 shorter_scale6
+ shorter_scale5 shorter_scale4 shorter_scale3 shorter_scale2 shorter_scale1 shorter_scale0
+ shorter_ramp7 shorter_ramp6 shorter_ramp5 shorter_ramp4 shorter_ramp3 shorter_ramp2 shorter_ramp1
+ shorter_ramp0 slow go droop30 hold3 hold2 hold1 hold0 lock_len3 lock_len2 lock_len1 lock_len0
+ lock_fine7 lock_fine6 lock_fine5 lock_fine4 lock_fine3 lock_fine2 lock_fine1 lock_fine0 thr2_len3
+ thr2_len2 thr2_len1 thr2_len0 thr2_fine7 thr2_fine6 thr2_fine5 thr2_fine4 thr2_fine3 thr2_fine2
+ thr2_fine1 thr2_fine0]
+ [d_thr2_relative d_thr4_relative d_thr4_len3 d_thr4_len2 d_thr4_len1 d_thr4_len0 d_thr4_fine7
+ d_thr4_fine6 d_thr4_fine5 d_thr4_fine4 d_thr4_fine3 d_thr4_fine2 d_thr4_fine1 d_thr4_fine0
+ d_ramp_code7 d_ramp_code6 d_ramp_code5 d_ramp_code4 d_ramp_code3 d_ramp_code2 d_ramp_code1
+ d_ramp_code0 d_check_shorter d_shorter_scale7 d_shorter_scale6 d_shorter_scale5 d_shorter_scale4
+ d_shorter_scale3 d_shorter_scale2 d_shorter_scale1 d_shorter_scale0 d_shorter_ramp7
+ d_shorter_ramp6 d_shorter_ramp5 d_shorter_ramp4 d_shorter_ramp3 d_shorter_ramp2 d_shorter_ramp1
+ d_shorter_ramp0 d_slow d_go d_droop30 d_hold3 d_hold2 d_hold1 d_hold0 d_lock_len3 d_lock_len2
+ d_lock_len1 d_lock_len0 d_lock_fine7 d_lock_fine6 d_lock_fine5 d_lock_fine4 d_lock_fine3
+ d_lock_fine2 d_lock_fine1 d_lock_fine0 d_thr2_len3 d_thr2_len2 d_thr2_len1 d_thr2_len0
+ d_thr2_fine7 d_thr2_fine6 d_thr2_fine5 d_thr2_fine4 d_thr2_fine3 d_thr2_fine2 d_thr2_fine1
+ d_thr2_fine0] bridge_in
acontrol [sense_det sense_ref sense_clk d_thr2_relative d_thr4_relative d_thr4_len3 d_thr4_len2
+ d_thr4_len1 d_thr4_len0 d_thr4_fine7 d_thr4_fine6 d_thr4_fine5 d_thr4_fine4 d_thr4_fine3
+ d_thr4_fine2 d_thr4_fine1 d_thr4_fine0 d_ramp_code7 d_ramp_code6 d_ramp_code5 d_ramp_code4
+ d_ramp_code3 d_ramp_code2 d_ramp_code1 d_ramp_code0 d_check_shorter d_shorter_scale7
+ d_shorter_scale6 d_shorter_scale5 d_shorter_scale4 d_shorter_scale3 d_shorter_scale2
+ d_shorter_scale1 d_shorter_scale0 d_shorter_ramp7 d_shorter_ramp6 d_shorter_ramp5 d_shorter_ramp4
+ d_shorter_ramp3 d_shorter_ramp2 d_shorter_ramp1 d_shorter_ramp0 d_slow d_go d_droop30 d_hold3
+ d_hold2 d_hold1 d_hold0 d_lock_len3 d_lock_len2 d_lock_len1 d_lock_len0 d_lock_fine7 d_lock_fine6
+ d_lock_fine5 d_lock_fine4 d_lock_fine3 d_lock_fine2 d_lock_fine1 d_lock_fine0 d_thr2_len3
+ d_thr2_len2 d_thr2_len1 d_thr2_len0 d_thr2_fine7 d_thr2_fine6 d_thr2_fine5 d_thr2_fine4
+ d_thr2_fine3 d_thr2_fine2 d_thr2_fine1 d_thr2_fine0]
+ [state_fail state_done state_ready state_segment2 state_segment1 state_segment0
+ state_droop9 state_droop8 state_droop7 state_droop6 state_droop5 state_droop4 state_droop3
+ state_droop2 state_droop1 state_droop0 code_len3 code_len2 code_len1 code_len0 code_fine7
+ code_fine6 code_fine5 code_fine4 code_fine3 code_fine2 code_fine1 code_fine0 code_thr2
+ code_thr1 code_thr0 code_trim4 code_trim3 code_trim2 code_trim1 code_trim0] controller
astate [state_fail state_done state_ready state_segment2 state_segment1 state_segment0
+ state_droop9 state_droop8 state_droop7 state_droop6 state_droop5 state_droop4 state_droop3
+ state_droop2 state_droop1 state_droop0]
+ [fail done ready segment2 segment1 segment0 droop9 droop8 droop7 droop6 droop5 droop4
+ droop3 droop2 droop1 droop0] bridge_state
acodes [code_len3 code_len2 code_len1 code_len0 code_fine7 code_fine6 code_fine5 code_fine4
+ code_fine3 code_fine2 code_fine1 code_fine0 code_thr2 code_thr1 code_thr0 code_trim4
+ code_trim3 code_trim2 code_trim1 code_trim0]
+ [len3_drive len2_drive len1_drive len0_drive fine7_drive fine6_drive fine5_drive
+ fine4_drive fine3_drive fine2_drive fine1_drive fine0_drive thr2_drive thr1_drive
+ thr0_drive trim4_drive trim3_drive trim2_drive trim1_drive trim0_drive] bridge_code
rlen0 len0_drive len0 1k
rlen1 len1_drive len1 1k
rlen2 len2_drive len2 1k
rlen3 len3_drive len3 1k
rfine0 fine0_drive fine0 1k
rfine1 fine1_drive fine1 1k
rfine2 fine2_drive fine2 1k
rfine3 fine3_drive fine3 1k
rfine4 fine4_drive fine4 1k
rfine5 fine5_drive fine5 1k
rfine6 fine6_drive fine6 1k
rfine7 fine7_drive fine7 1k
rthr0 thr0_drive thr0 1k
rthr1 thr1_drive thr1 1k
rthr2 thr2_drive thr2 1k
rtrim0 trim0_drive trim0 1k
rtrim1 trim1_drive trim1 1k
rtrim2 trim2_drive trim2 1k
rtrim3 trim3_drive trim3 1k
rtrim4 trim4_drive trim4 1k

.model bridge_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model controller d_cosim(simulation="$CONTROLLER" delay=10p)
.model bridge_code dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p)
.model bridge_state dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=20p t_fall=20p)

.ic v(xref.launch_int)=0 v(xdet.launch_int)=0
.options method=trap bypass=1 xtrtol=7 klu
.tran {max_step} {stop} 0 {max_step}

.control
set num_threads=1
save v(clk) v(vtile) v(ref_out) v(det_out) v(ref_launch) v(det_launch) v(ref_late) v(det_late)
+ v(len0) v(len1) v(len2) v(len3) v(fine0) v(fine1) v(fine2) v(fine3) v(fine4) v(fine5) v(fine6) v(fine7)
+ v(thr0) v(thr1) v(thr2) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4)
+ v(segment0) v(segment1) v(segment2) v(ready) v(done) v(fail) v(xref_pd.clk_d)
+ v(xref.line2) v(xref.line4) v(xref.line6) v(xref.line8) v(xref.line10) v(xref.line12)
+ v(xref.line16) v(xref.line20) v(xref.line24)
+ v(xdet.line2) v(xdet.line4) v(xdet.line6) v(xdet.line8) v(xdet.line10) v(xdet.line12)
+ v(xdet.line16) v(xdet.line20) v(xdet.line24)

* TAP TABLE
* The run stops once, when the table is complete. The bench reads it, sets the
* start codes and resumes the run from the same state, so the sample and the
* circuit's state are kept.
stop when v(ready) > 0.5
run
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata table.dat all
shell touch table.ready
.endc
.end
