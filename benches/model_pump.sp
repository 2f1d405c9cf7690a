* wale_cp currents by code and vctrl, for the loop model

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* SUPPLIES
vdda vdda 0 {vdd}
vvto vddvto 0 {vdd}

* PUMP INTO THE FILTER
* The filter's own node is held by a source, and the current through it is the
* pump's. Up and down are driven as static levels through 1 kohm.
xbias ibcp ibvco vdda 0 wale_bias
XMVTO ibvco ibvco vddvto vddvto sky130_fd_pr__pfet_01v8 w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ V-to-I diode of wale_vco
xcp up upb dn dnb ibcp pumpout icp0 icp1 icp2 icp3 hold vdda 0 wale_cp
vpumpout pumpout vctrl 0
.include pump_filter.spice
vforce vctrl 0 0.9
vup upsource 0 0
rup upsource up 1k
vupb upbsource 0 {vdd}
rupb upbsource upb 1k
vdn dnsource 0 0
rdn dnsource dn 1k
vdnb dnbsource 0 {vdd}
rdnb dnbsource dnb 1k
vcode code 0 0
bicp0 icp0 0 v={vdd}*(floor(v(code)+0.5) - 2*floor((v(code)+0.5)/2))
bicp1 icp1 0 v={vdd}*(floor((v(code)+0.5)/2) - 2*floor((v(code)+0.5)/4))
bicp2 icp2 0 v={vdd}*(floor((v(code)+0.5)/4) - 2*floor((v(code)+0.5)/8))
bicp3 icp3 0 v={vdd}*floor((v(code)+0.5)/8)
vhold hold 0 0
vpresetpump presetpump 0 0

.options method=trap

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
op
let level = v(vdda)
set supply = "$&level"

* PUMP CURRENTS
* Sweeping vctrl inside the code keeps every point near the last solution.
alter vup dc = $supply
alter vupb dc = 0
dc vforce 0.2 1.6 0.35 vcode 0 15 1
wrdata pump_up.txt i(vforce)
alter vup dc = 0
alter vupb dc = $supply
alter vdn dc = $supply
alter vdnb dc = 0
dc vforce 0.2 1.6 0.35 vcode 0 15 1
wrdata pump_down.txt i(vforce)
alter vdn dc = 0
alter vdnb dc = $supply
.endc
.end
