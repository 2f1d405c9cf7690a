* wale_pfd reset delay and lock window, for the loop model
.param e1=0.6n e2=0.8n e3=1.0n e4=1.2n e5=1.4n e6=1.6n e7=1.8n e8=2.0n
.param tstart=5n

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* SUPPLIES
vdda vdda 0 {vdd}

* STIMULUS
* Two cycles in phase, then each error in turn with a cycle in phase after it,
* so the window flop starts every measured cycle cleared.
vref refsource 0 pulse(0 {vdd} {tstart} 100p 100p 9.9n 20n)
vfb fbsource 0 pwl(0 0
+ {tstart} 0 {tstart+100p} {vdd} {tstart+1.25n} {vdd} {tstart+1.35n} 0
+ {tstart+20n} 0 {tstart+20.1n} {vdd} {tstart+21.25n} {vdd} {tstart+21.35n} 0
+ {tstart+40n+e1} 0 {tstart+40.1n+e1} {vdd} {tstart+41.25n+e1} {vdd} {tstart+41.35n+e1} 0
+ {tstart+60n} 0 {tstart+60.1n} {vdd} {tstart+61.25n} {vdd} {tstart+61.35n} 0
+ {tstart+80n+e2} 0 {tstart+80.1n+e2} {vdd} {tstart+81.25n+e2} {vdd} {tstart+81.35n+e2} 0
+ {tstart+100n} 0 {tstart+100.1n} {vdd} {tstart+101.25n} {vdd} {tstart+101.35n} 0
+ {tstart+120n+e3} 0 {tstart+120.1n+e3} {vdd} {tstart+121.25n+e3} {vdd} {tstart+121.35n+e3} 0
+ {tstart+140n} 0 {tstart+140.1n} {vdd} {tstart+141.25n} {vdd} {tstart+141.35n} 0
+ {tstart+160n+e4} 0 {tstart+160.1n+e4} {vdd} {tstart+161.25n+e4} {vdd} {tstart+161.35n+e4} 0
+ {tstart+180n} 0 {tstart+180.1n} {vdd} {tstart+181.25n} {vdd} {tstart+181.35n} 0
+ {tstart+200n+e5} 0 {tstart+200.1n+e5} {vdd} {tstart+201.25n+e5} {vdd} {tstart+201.35n+e5} 0
+ {tstart+220n} 0 {tstart+220.1n} {vdd} {tstart+221.25n} {vdd} {tstart+221.35n} 0
+ {tstart+240n+e6} 0 {tstart+240.1n+e6} {vdd} {tstart+241.25n+e6} {vdd} {tstart+241.35n+e6} 0
+ {tstart+260n} 0 {tstart+260.1n} {vdd} {tstart+261.25n} {vdd} {tstart+261.35n} 0
+ {tstart+280n+e7} 0 {tstart+280.1n+e7} {vdd} {tstart+281.25n+e7} {vdd} {tstart+281.35n+e7} 0
+ {tstart+300n} 0 {tstart+300.1n} {vdd} {tstart+301.25n} {vdd} {tstart+301.35n} 0
+ {tstart+320n+e8} 0 {tstart+320.1n+e8} {vdd} {tstart+321.25n+e8} {vdd} {tstart+321.35n+e8} 0
+ {tstart+340n} 0 {tstart+340.1n} {vdd} {tstart+341.25n} {vdd} {tstart+341.35n} 0)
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
xbias ibcp ibvco vdda 0 wale_bias
XMVTO ibvco ibvco vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ V-to-I diode of wale_vco
xcp up upb dn dnb ibcp vctrl 0 0 vdda 0 vdda 0 wale_cp
vctrl vctrl 0 0.9
cwide wide 0 5f

.options method=trap
.tran 10p {tstart+360n} 0 40p

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata pfd_waves.txt v(ref_clk) v(fb_clk) v(up) v(dn) v(wide)
.endc
.end
