* WALE settling run, transistor reference path, PFD, pump, filter and bias around a behavioural ring and divider
.param ratio=16 icp=4 vpreset=0 ref_delay=25n release=5n
.param f0=800e6 kvco_rel=0.6 vmid=0.9 divider_delay=400p
.param max_step=25p stop=2.5u
.func bit(code, k) {floor(code/pow(2,k)) - 2*floor(code/pow(2,k+1))}

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* SUPPLIES
vdda vdda 0 {vdd}

* REFERENCE
vref refsource 0 pulse(0 {vdd} {ref_delay} 100p 100p {10n - 100p} 20n)
rref refsource ref 50

* RESET, PRESET AND PUMP HOLD
* The sequencer presets the filter to a ladder tap with the pump held, and
* releases both as the divider leaves reset.
vrst rst_n 0 pwl(0 0 {release} 0 {release + 100p} {vdd})
vhold hold 0 pwl(0 {vdd} {release} {vdd} {release + 100p} 0)
vpreset preset 0 pwl(0 {vdd} {release} {vdd} {release + 100p} 0)
vvpreset0 vpreset0 0 {vdd * bit(vpreset, 0)}
vvpreset1 vpreset1 0 {vdd * bit(vpreset, 1)}
vvpreset2 vpreset2 0 {vdd * bit(vpreset, 2)}
vvpreset3 vpreset3 0 {vdd * bit(vpreset, 3)}
vicp0 icp0 0 {vdd * bit(icp, 0)}
vicp1 icp1 0 {vdd * bit(icp, 1)}
vicp2 icp2 0 {vdd * bit(icp, 2)}
vicp3 icp3 0 {vdd * bit(icp, 3)}

* TRANSISTOR BLOCKS
xbias ib_cp ib_vco vdda 0 wale_bias
xrefbuf ref ref_clk vdda 0 wale_refbuf
xpfd ref_clk fb_clk up upb dn dnb wide vdda 0 wale_pfd
xcp up upb dn dnb ib_cp vctrl icp0 icp1 icp2 icp3 hold vdda 0 wale_cp
xlpf vctrl preset vpreset0 vpreset1 vpreset2 vpreset3 vdda 0 wale_lpf
xmvi ib_vco ib_vco vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ V-to-I diode of wale_vco
cvctrl vctrl 0 15f

* BEHAVIOURAL RING AND DIVIDER
* Fitted to the vco bench at this corner (f0 at vmid, relative gain) and to the
* divider's delay from ph0 in the open-loop transistor run.
nvco vctrl ring vco_model
.model vco_model wale_vco_behav f0={f0} kvco_rel={kvco_rel} vmid={vmid}
aring [ring] [d_ring] ring_bridge
.model ring_bridge adc_bridge(in_low=0 in_high=0 rise_delay=1p fall_delay=1p)
arst [rst_n] [d_rst_n] bridge_in
ainv d_rst_n d_reset reset_inverter
.model reset_inverter d_inverter(rise_delay=1p fall_delay=1p)
azero d_zero tie_low
.model tie_low d_pulldown
adiv [d_zero] d_ring d_reset [d_fb] divider
.model divider d_state(clk_delay={divider_delay} reset_delay=1p state_file="divider.states" reset_state={ratio})
afb [d_fb] [fb_clk] bridge_fb
.model bridge_fb dac_bridge(out_low=0 out_high={vdd} t_rise=60p t_fall=60p)

* LOCK AND LOSS OF LOCK
* The first node of a d_cosim vector is the wrapper's top bit.
aadc [fb_clk wide rst_n ref_clk] [d_lock_fb d_wide d_lock_rst_n d_ref] bridge_in
acosim [d_lock_fb d_wide d_lock_rst_n d_ref] [d_lol d_lock] lock_detector
adac [d_lol d_lock] [lol lock] bridge_out
.model bridge_in adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=10p fall_delay=10p)
.model lock_detector d_cosim(simulation="$COSIM_LIBRARY" delay=10p)
.model bridge_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise=10p t_fall=10p)

* trtol stays at the 1 that the bridges set, so the step follows the PFD and
* pump edges under the 100 ps maximum step. With trtol 7 vctrl jumped 310 mV in
* the fourth reference cycle at tt and the loop never locked.
.options method=trap klu vntol=1e-4 abstol=1e-10
.tran {max_step} {stop} 0 {max_step}

.control
set num_threads=1
pre_osdi $ROOT/build/va/wale_vco_behav.osdi
save v(ref_clk) v(fb_clk) v(vctrl) v(xlpf.c1top) v(lock) v(lol) v(wide) v(ring)
run
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata waves.dat v(ref_clk) v(fb_clk) v(vctrl) v(xlpf.c1top) v(lock) v(lol) v(wide) v(ring)
.endc
.end
