WALE ring, phase picker and output buffer at one frequency
.include signoff_header.spice
.include signoff_netlist.spice
.include kit_cells.spice

.param band0=0 band1=0 band2=0 band3=0
.param vctrl=0.9
.param tclk=1.25n
.param swap=0
.param steps=100
.param ring_start=6n

* EVENTS, IN NOMINAL PERIODS AFTER THE RING HAS STARTED
.param reset_cycles=1 open_cycles=3 masked_cycles=2.5 request_cycles=5 release_cycles=19
.param pulse_cycles=19.7 close_cycles=26.5 stop_cycles=32
.param edge=100p
.param reset_release={ring_start+reset_cycles*tclk}
.param gate_open={ring_start+open_cycles*tclk}
.param masked={ring_start+masked_cycles*tclk}
.param request={ring_start+request_cycles*tclk}
.param request_end={ring_start+release_cycles*tclk}
.param pulses={ring_start+pulse_cycles*tclk}
.param gate_close={ring_start+close_cycles*tclk}
.param stop={ring_start+stop_cycles*tclk}
.csparam tstop={stop}
.csparam tmax={tclk/steps}

* SUPPLIES
Vdda vdda 0 {vdd}
Vlogic vlogic 0 {vdd}

* BIAS AND RING
Xbias ib_cp ib_vco vdda 0 wale_bias
XMcp ib_cp ib_cp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vcontrol control 0 {vctrl}
Rcontrol control vctrl 1k
Vband0 band_source0 0 {band0*vdd}
Vband1 band_source1 0 {band1*vdd}
Vband2 band_source2 0 {band2*vdd}
Vband3 band_source3 0 {band3*vdd}
Rband0 band_source0 band0 1k
Rband1 band_source1 band1 1k
Rband2 band_source2 band2 1k
Rband3 band_source3 band3 1k
Xvco vctrl ib_vco ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 band0 band1 band2 band3 vdda 0 wale_vco

* PH0 FAN-OUT IN WALE_TOP
* The clock inputs of the divider, both delay lines and both sense amplifiers,
* and the 20 fF route to them.
XMdivp div_clock ph0 vdda vdda sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMdivn div_clock ph0 0 0 sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
XMlinep line_clock ph0 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMlinen line_clock ph0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Cdiv_clock div_clock 0 6f
Cline_clock line_clock 0 16f
Cph0_route ph0 0 20f

* CONTROL SOURCES
* Each control comes from a kit cell, as from the logic or the sense amplifier.
* With swap at 0 the request comes on line A and line B reads early. With swap
* at 1 it comes on line B, and line A, masked by detect_a, reads late two
* cycles in every four as in its read window. The timed controls are B-source
* ramps rather than PWL sources, because each PWL corner is a breakpoint that
* costs the run about four extra time points. A B-source pwl carries its last
* slope on past its last point, so each one ends on a flat segment.
Breset reset_source 0 V = pwl(time, 0, 0, {reset_release}, 0, {reset_release+edge}, {vdd}, 1, {vdd})
Bgate gate_source 0 V = pwl(time, 0, 0, {gate_open}, 0, {gate_open+edge}, {vdd}, {gate_close}, {vdd}, {gate_close+edge}, 0, 1, 0)
Venable enable_source 0 {vdd}
Vswap swap_source 0 {swap*vdd}
Vdetect_a detect_a_source 0 {(1-swap)*vdd}
Vdetect_b detect_b_source 0 {vdd}
Bmasked masked_source 0 V = pwl(time, 0, 0,
+ {masked+0*tclk}, 0, {masked+0*tclk+edge}, {vdd}, {masked+2*tclk}, {vdd}, {masked+2*tclk+edge}, 0,
+ {masked+4*tclk}, 0, {masked+4*tclk+edge}, {vdd}, {masked+6*tclk}, {vdd}, {masked+6*tclk+edge}, 0,
+ {masked+8*tclk}, 0, {masked+8*tclk+edge}, {vdd}, {masked+10*tclk}, {vdd}, {masked+10*tclk+edge}, 0,
+ {masked+12*tclk}, 0, {masked+12*tclk+edge}, {vdd}, {masked+14*tclk}, {vdd}, {masked+14*tclk+edge}, 0,
+ {masked+16*tclk}, 0, {masked+16*tclk+edge}, {vdd}, {masked+18*tclk}, {vdd}, {masked+18*tclk+edge}, 0,
+ {masked+20*tclk}, 0, {masked+20*tclk+edge}, {vdd}, {masked+22*tclk}, {vdd}, {masked+22*tclk+edge}, 0,
+ {masked+24*tclk}, 0, {masked+24*tclk+edge}, {vdd}, {masked+26*tclk}, {vdd}, {masked+26*tclk+edge}, 0,
+ {masked+28*tclk}, 0, {masked+28*tclk+edge}, {vdd}, {masked+30*tclk}, {vdd}, {masked+30*tclk+edge}, 0,
+ 1, 0)
Brequest request_source 0 V = pwl(time, 0, 0, {request}, 0, {request+edge}, {vdd}, {request_end}, {vdd}, {request_end+edge}, 0,
+ {pulses+0*tclk}, 0, {pulses+0*tclk+edge}, {vdd}, {pulses+0.35*tclk}, {vdd}, {pulses+0.35*tclk+edge}, 0,
+ {pulses+0.7*tclk}, 0, {pulses+0.7*tclk+edge}, {vdd}, {pulses+1.05*tclk}, {vdd}, {pulses+1.05*tclk+edge}, 0,
+ {pulses+1.4*tclk}, 0, {pulses+1.4*tclk+edge}, {vdd}, {pulses+1.75*tclk}, {vdd}, {pulses+1.75*tclk+edge}, 0,
+ {pulses+2.1*tclk}, 0, {pulses+2.1*tclk+edge}, {vdd}, {pulses+2.45*tclk}, {vdd}, {pulses+2.45*tclk+edge}, 0,
+ {pulses+2.8*tclk}, 0, {pulses+2.8*tclk+edge}, {vdd}, {pulses+3.15*tclk}, {vdd}, {pulses+3.15*tclk+edge}, 0,
+ {pulses+3.5*tclk}, 0, {pulses+3.5*tclk+edge}, {vdd}, {pulses+3.85*tclk}, {vdd}, {pulses+3.85*tclk+edge}, 0,
+ {pulses+4.2*tclk}, 0, {pulses+4.2*tclk+edge}, {vdd}, {pulses+4.55*tclk}, {vdd}, {pulses+4.55*tclk+edge}, 0,
+ {pulses+4.9*tclk}, 0, {pulses+4.9*tclk+edge}, {vdd}, {pulses+5.25*tclk}, {vdd}, {pulses+5.25*tclk+edge}, 0,
+ {pulses+5.6*tclk}, 0, {pulses+5.6*tclk+edge}, {vdd}, {pulses+5.95*tclk}, {vdd}, {pulses+5.95*tclk+edge}, 0,
+ {pulses+6.3*tclk}, 0, {pulses+6.3*tclk+edge}, {vdd}, {pulses+6.65*tclk}, {vdd}, {pulses+6.65*tclk+edge}, 0,
+ 1, 0)
Rreset reset_source reset_in 50
Rgate gate_source gate_in 50
Renable enable_source enable_in 50
Rswap swap_source swap_in 50
Rdetect_a detect_a_source detect_a_in 50
Rdetect_b detect_b_source detect_b_in 50
Rmasked masked_source masked_in 50
Rrequest request_source request_in 50
Xreset reset_in 0 0 vlogic vlogic rst_n sky130_fd_sc_hd__buf_1
Xgate gate_in 0 0 vlogic vlogic clk_en sky130_fd_sc_hd__buf_1
Xenable enable_in 0 0 vlogic vlogic stretch_en sky130_fd_sc_hd__buf_1
Xdetect_a detect_a_in 0 0 vlogic vlogic detect_a sky130_fd_sc_hd__buf_1
Xdetect_b detect_b_in 0 0 vlogic vlogic detect_b sky130_fd_sc_hd__buf_1
Xlate_a request_in masked_in swap_in 0 0 vlogic vlogic late_a sky130_fd_sc_hd__mux2_1
Xlate_b 0 request_in swap_in 0 0 vlogic vlogic late_b sky130_fd_sc_hd__mux2_1
Clate_a_route late_a 0 6f
Clate_b_route late_b 0 6f

* PICKER AND OUTPUT BUFFER
Xpicker ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 late_a late_b clk_pick stretch
+ detect_a detect_b stretch_en clk_en rst_n vdda 0 wale_picker
Cpick_route clk_pick 0 10f
Xoutbuf clk_pick clk_tile vdda 0 wale_outbuf

* TILE LOAD
Xtile clk_tile 0 0 vlogic vlogic tile_clock sky130_fd_sc_hd__clkbuf_16
Ctile_route clk_tile 0 100f
Ctile_out tile_clock 0 50f
Xflag stretch 0 0 vlogic vlogic stretch_flag sky130_fd_sc_hd__inv_1

* RING START
.ic v(xvco.tap0)={vdd/2-0.1} v(xvco.tap5)={vdd/2+0.1}
.options method=trap klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran $&tmax $&tstop 0 $&tmax
wrdata waves.txt v(clk_tile) v(clk_pick) v(ph0) v(ph7) v(late_a) v(late_b) v(clk_en) v(xpicker.request_n1) v(xpicker.request_n2)
rusage time
.endc
.end
