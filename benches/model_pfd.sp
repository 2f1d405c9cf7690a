* wale_pfd reset delay and lock window, for the loop model
.param e1=0.6n e2=0.8n e3=1.0n e4=1.2n e5=1.4n e6=1.6n e7=1.8n e8=2.0n
.param tstart=5n tcycle=10n cycles=18 vctrl=0.9

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* SUPPLIES
vdda vdda 0 {vdd}

* STIMULUS
* Two cycles in phase, then each error in turn with a cycle in phase after it,
* so the window flop starts every measured cycle cleared. With every error at
* zero the same deck gives the pump's charge per event in phase.
vref refsource 0 pulse(0 {vdd} {tstart} 100p 100p {tcycle/2-100p} {tcycle})
vfb fbsource 0 pwl(0 0
+ {tstart} 0 {tstart+100p} {vdd} {tstart+1.25n} {vdd} {tstart+1.35n} 0
+ {tstart+1*tcycle} 0 {tstart+1*tcycle+100p} {vdd} {tstart+1*tcycle+1.25n} {vdd} {tstart+1*tcycle+1.35n} 0
+ {tstart+2*tcycle+e1} 0 {tstart+2*tcycle+100p+e1} {vdd} {tstart+2*tcycle+1.25n+e1} {vdd} {tstart+2*tcycle+1.35n+e1} 0
+ {tstart+3*tcycle} 0 {tstart+3*tcycle+100p} {vdd} {tstart+3*tcycle+1.25n} {vdd} {tstart+3*tcycle+1.35n} 0
+ {tstart+4*tcycle+e2} 0 {tstart+4*tcycle+100p+e2} {vdd} {tstart+4*tcycle+1.25n+e2} {vdd} {tstart+4*tcycle+1.35n+e2} 0
+ {tstart+5*tcycle} 0 {tstart+5*tcycle+100p} {vdd} {tstart+5*tcycle+1.25n} {vdd} {tstart+5*tcycle+1.35n} 0
+ {tstart+6*tcycle+e3} 0 {tstart+6*tcycle+100p+e3} {vdd} {tstart+6*tcycle+1.25n+e3} {vdd} {tstart+6*tcycle+1.35n+e3} 0
+ {tstart+7*tcycle} 0 {tstart+7*tcycle+100p} {vdd} {tstart+7*tcycle+1.25n} {vdd} {tstart+7*tcycle+1.35n} 0
+ {tstart+8*tcycle+e4} 0 {tstart+8*tcycle+100p+e4} {vdd} {tstart+8*tcycle+1.25n+e4} {vdd} {tstart+8*tcycle+1.35n+e4} 0
+ {tstart+9*tcycle} 0 {tstart+9*tcycle+100p} {vdd} {tstart+9*tcycle+1.25n} {vdd} {tstart+9*tcycle+1.35n} 0
+ {tstart+10*tcycle+e5} 0 {tstart+10*tcycle+100p+e5} {vdd} {tstart+10*tcycle+1.25n+e5} {vdd} {tstart+10*tcycle+1.35n+e5} 0
+ {tstart+11*tcycle} 0 {tstart+11*tcycle+100p} {vdd} {tstart+11*tcycle+1.25n} {vdd} {tstart+11*tcycle+1.35n} 0
+ {tstart+12*tcycle+e6} 0 {tstart+12*tcycle+100p+e6} {vdd} {tstart+12*tcycle+1.25n+e6} {vdd} {tstart+12*tcycle+1.35n+e6} 0
+ {tstart+13*tcycle} 0 {tstart+13*tcycle+100p} {vdd} {tstart+13*tcycle+1.25n} {vdd} {tstart+13*tcycle+1.35n} 0
+ {tstart+14*tcycle+e7} 0 {tstart+14*tcycle+100p+e7} {vdd} {tstart+14*tcycle+1.25n+e7} {vdd} {tstart+14*tcycle+1.35n+e7} 0
+ {tstart+15*tcycle} 0 {tstart+15*tcycle+100p} {vdd} {tstart+15*tcycle+1.25n} {vdd} {tstart+15*tcycle+1.35n} 0
+ {tstart+16*tcycle+e8} 0 {tstart+16*tcycle+100p+e8} {vdd} {tstart+16*tcycle+1.25n+e8} {vdd} {tstart+16*tcycle+1.35n+e8} 0
+ {tstart+17*tcycle} 0 {tstart+17*tcycle+100p} {vdd} {tstart+17*tcycle+1.25n} {vdd} {tstart+17*tcycle+1.35n} 0)
rref refsource ref 50
rfb fbsource fb 50

* INPUT BUFFERS
xrefbuf ref ref_clk vdda 0 wale_refbuf
xfbbuf fb fb_clk vdda 0 wale_refbuf
cref ref_clk 0 10f
cfb fb_clk 0 10f

* DEVICE UNDER TEST
xpfd ref_clk fb_clk up upb dn dnb wide vdda 0 wale_pfd

* PUMP LOAD
* Code 4 into vctrl held by a source, whose current is the pump's.
xbias ibcp ibvco vdda 0 wale_bias
XMVTO ibvco ibvco vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ V-to-I diode of wale_vco
xcp up upb dn dnb ibcp vctrl 0 0 vdda 0 0 vdda 0 wale_cp
vctrl vctrl 0 {vctrl}
cwide wide 0 5f

.options method=trap
.tran 10p {tstart+cycles*tcycle} 0 40p

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata pfd_waves.txt v(ref_clk) v(fb_clk) v(up) v(dn) v(wide) i(vctrl)
.endc
.end
