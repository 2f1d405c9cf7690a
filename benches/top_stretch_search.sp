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

* WALE_TOP, RING TO OUTPUT BUFFER
.include top_part.spice

* LEFT-OUT BLOCKS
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

* LOGIC CONTROLS, PICKER IN RESET
Xreset 0 0 0 vlogic vlogic rst_n sky130_fd_sc_hd__buf_1
Xgate 0 0 0 vlogic vlogic clk_en sky130_fd_sc_hd__buf_1
Xenable 0 0 0 vlogic vlogic stretch_en sky130_fd_sc_hd__buf_1
Xdetect_a vlogic 0 0 vlogic vlogic detect_a sky130_fd_sc_hd__buf_1
Xdetect_b vlogic 0 0 vlogic vlogic detect_b sky130_fd_sc_hd__buf_1
Xlate_a vlogic 0 0 vlogic vlogic late_a sky130_fd_sc_hd__inv_1
Xlate_b vlogic 0 0 vlogic vlogic late_b sky130_fd_sc_hd__inv_1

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
