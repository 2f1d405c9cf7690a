WALE ring frequency in wale_top at two band and control settings, for the top stretch bench
.include signoff_header.spice
.include signoff_netlist.spice
.include kit_cells.spice

.param band0=0 band1=0 band2=0 band3=0
.param vctrl=0.9
.param second_band0=0 second_band1=0 second_band2=0 second_band3=0
.param second_vctrl=0.9
.param stop=10n
.param tstep=20p
.csparam tstop={stop}
.csparam tmax={tstep}
.csparam second_band0={second_band0*vdd}
.csparam second_band1={second_band1*vdd}
.csparam second_band2={second_band2*vdd}
.csparam second_band3={second_band3*vdd}
.csparam second_vctrl={second_vctrl}

* SUPPLIES
Vdda vdda 0 {vdd}
Vssa vssa 0 0
Vlogic vlogic 0 {vdd}

* WALE_TOP, RING TO OUTPUT BUFFER, NO FILTER
.include top_search.spice
.include top_stretch_loads.sp
Vcontrol control 0 {vctrl}
Rcontrol control vctrl 1k

* LOGIC CONTROLS, PICKER IN RESET
Xreset 0 0 0 vlogic vlogic rst_n sky130_fd_sc_hd__buf_1
Xgate 0 0 0 vlogic vlogic clk_en sky130_fd_sc_hd__buf_1
Xenable 0 0 0 vlogic vlogic stretch_en sky130_fd_sc_hd__buf_1
Xdetect_a vlogic 0 0 vlogic vlogic detect_a sky130_fd_sc_hd__buf_1
Xdetect_b vlogic 0 0 vlogic vlogic detect_b sky130_fd_sc_hd__buf_1
Xlate_a vlogic 0 0 vlogic vlogic late_a sky130_fd_sc_hd__inv_1
Xlate_b vlogic 0 0 vlogic vlogic late_b sky130_fd_sc_hd__inv_1

* RING START
.ic v(xvco.tap0)={vdd/2-0.1} v(xvco.tap5)={vdd/2+0.1}
.options method=trap klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran $&tmax $&tstop 0 $&tmax
wrdata ring_first.txt v(ph0)
destroy all
alter vband0 dc=$&second_band0
alter vband1 dc=$&second_band1
alter vband2 dc=$&second_band2
alter vband3 dc=$&second_band3
alter vcontrol dc=$&second_vctrl
tran $&tmax $&tstop 0 $&tmax
wrdata ring_second.txt v(ph0)
.endc
.end
