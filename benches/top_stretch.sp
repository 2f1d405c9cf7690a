WALE stretch through wale_top's ring, divider, picker and output buffer
.include signoff_header.spice
.include signoff_netlist.spice
.include kit_cells.spice

.param band0=0 band1=0 band2=0 band3=0
.param vctrl=0.9
.param tclk=1.25n
.param steps=75
.param ring_start=6n

* EVENTS, IN NOMINAL PERIODS AFTER THE RING HAS STARTED
* The request is held into the second turn, so the picker makes two turns back
* to back and then returns to nominal periods.
.param reset_cycles=1 open_cycles=3 request_cycles=5 release_cycles=19 stop_cycles=34
.param edge=100p
.param reset_release={ring_start+reset_cycles*tclk}
.param gate_open={ring_start+open_cycles*tclk}
.param request={ring_start+request_cycles*tclk}
.param request_end={ring_start+release_cycles*tclk}
.param stop={ring_start+stop_cycles*tclk}
.csparam tstop={stop}
.csparam tmax={tclk/steps}

* SUPPLIES
Vdda vdda 0 {vdd}
Vssa vssa 0 0
Vlogic vlogic 0 {vdd}

* WALE_TOP, RING TO OUTPUT BUFFER
.include top_part.spice

* LEFT-OUT BLOCKS
* The pump's bias input, and the clock inputs of both delay lines and both
* sense amplifiers on ph0.
XMcp ib_cp ib_cp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMlinep line_clock ph0 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMlinen line_clock ph0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Cline_clock line_clock 0 16f

* CONTROL AND RATIO, N = 16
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
Vn0 n0 0 0
Vn1 n1 0 0
Vn2 n2 0 0
Vn3 n3 0 0
Vn4 n4 0 {vdd}

* LOGIC CONTROLS
* Each comes from a kit cell, as from the logic or the sense amplifier. Line A
* asks for the stretch through an inverter and line B reads early throughout.
Breset reset_source 0 V = pwl(time, 0, 0, {reset_release}, 0, {reset_release+edge}, {vdd}, 1, {vdd})
Bgate gate_source 0 V = pwl(time, 0, 0, {gate_open}, 0, {gate_open+edge}, {vdd}, 1, {vdd})
Brequest request_source 0 V = pwl(time, 0, {vdd}, {request}, {vdd}, {request+edge}, 0, {request_end}, 0,
+ {request_end+edge}, {vdd}, 1, {vdd})
Venable enable_source 0 {vdd}
Vdetect detect_source 0 {vdd}
Vearly early_source 0 {vdd}
Rreset reset_source reset_in 50
Rgate gate_source gate_in 50
Rrequest request_source request_in 50
Renable enable_source enable_in 50
Rdetect detect_source detect_in 50
Rearly early_source early_in 50
Xreset reset_in 0 0 vlogic vlogic rst_n sky130_fd_sc_hd__buf_1
Xgate gate_in 0 0 vlogic vlogic clk_en sky130_fd_sc_hd__buf_1
Xenable enable_in 0 0 vlogic vlogic stretch_en sky130_fd_sc_hd__buf_1
Xdetect_a detect_in 0 0 vlogic vlogic detect_a sky130_fd_sc_hd__buf_1
Xdetect_b detect_in 0 0 vlogic vlogic detect_b sky130_fd_sc_hd__buf_1
Xlate_a request_in 0 0 vlogic vlogic late_a sky130_fd_sc_hd__inv_1
Xlate_b early_in 0 0 vlogic vlogic late_b sky130_fd_sc_hd__inv_1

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
wrdata waves.txt v(clk_tile) v(ph0) v(ph1) v(ph9) v(late_a)
rusage time
.endc
.end
