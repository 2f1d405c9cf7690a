WALE ring frequency at two band and control settings, for the picker bench
.include signoff_header.spice
.include signoff_netlist.spice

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

* PICKER INPUTS
* The gates that the picker puts on each phase: a select stage's clock inverter,
* the synchronizer clock inverter or its dummy, and the stage's clocked devices
* and phase gate lumped into one pfet and one nfet.
.subckt picker_input ph vdda vssa
XMclockp clock ph vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMclockn clock ph vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsyncp sync ph vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMsyncn sync ph vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMgatep vdda ph vdda vdda sky130_fd_pr__pfet_01v8 w=3.68 l=0.15 ad=1.0672 as=1.0672 pd=7.94 ps=7.94
XMgaten vssa ph vssa vssa sky130_fd_pr__nfet_01v8 w=2.33 l=0.15 ad=0.6757 as=0.6757 pd=5.52 ps=5.52
Cclock clock vssa 3f
.ends picker_input
Xinput0 ph0 vdda 0 picker_input
Xinput1 ph1 vdda 0 picker_input
Xinput2 ph2 vdda 0 picker_input
Xinput3 ph3 vdda 0 picker_input
Xinput4 ph4 vdda 0 picker_input
Xinput5 ph5 vdda 0 picker_input
Xinput6 ph6 vdda 0 picker_input
Xinput7 ph7 vdda 0 picker_input
Xinput8 ph8 vdda 0 picker_input
Xinput9 ph9 vdda 0 picker_input

* PH0 FAN-OUT IN WALE_TOP
XMdivp div_clock ph0 vdda vdda sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMdivn div_clock ph0 0 0 sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
XMlinep line_clock ph0 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMlinen line_clock ph0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Cdiv_clock div_clock 0 6f
Cline_clock line_clock 0 16f
Cph0_route ph0 0 20f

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
