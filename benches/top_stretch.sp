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
* The filter holds vctrl at the lock voltage, and the pump is held.
.include top_run.spice
.include top_stretch_loads.sp
Vpreset preset 0 0
Vvpreset0 vpreset0 0 0
Vvpreset1 vpreset1 0 0
Vvpreset2 vpreset2 0 0
Vvpreset3 vpreset3 0 0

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

* INITIAL STATE
.ic v(xvco.tap0)={vdd/2-0.1} v(xvco.tap5)={vdd/2+0.1}
.ic v(vctrl)={vctrl} v(xlpf.c1top)={vctrl}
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
