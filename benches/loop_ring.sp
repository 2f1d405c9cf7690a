* WALE ring warm-up, wale_vco and wale_bias with the picker and ph0 loads
.param band=2 vctrl=0.9 max_step=12.5p stop=500n
.func bit(code, k) {floor(code/pow(2,k)) - 2*floor(code/pow(2,k+1))}

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include inv_2.spice
.include inv_4.spice

* SUPPLIES
vdda vdda 0 {vdd}
vddl vddl 0 {vdd}

* BIAS
xbias ib_cp ib vdda 0 wale_bias
xmpcp ib_cp ib_cp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ the pump bias diode, as the vco bench loads ib_cp

* CONTROLS
vctrl control 0 {vctrl}
rctrl control vctrl 1k
vband0 band0 0 {vdd * bit(band, 0)}
vband1 band1 0 {vdd * bit(band, 1)}
vband2 band2 0 {vdd * bit(band, 2)}
vband3 band3 0 {vdd * bit(band, 3)}

* RING
xvco vctrl ib ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 band0 band1 band2 band3 vdda 0 wale_vco

* PICKER INPUTS
xpick0 ph0 0 0 vddl vddl pick0 sky130_fd_sc_hd__inv_2
xpick1 ph1 0 0 vddl vddl pick1 sky130_fd_sc_hd__inv_2
xpick2 ph2 0 0 vddl vddl pick2 sky130_fd_sc_hd__inv_2
xpick3 ph3 0 0 vddl vddl pick3 sky130_fd_sc_hd__inv_2
xpick4 ph4 0 0 vddl vddl pick4 sky130_fd_sc_hd__inv_2
xpick5 ph5 0 0 vddl vddl pick5 sky130_fd_sc_hd__inv_2
xpick6 ph6 0 0 vddl vddl pick6 sky130_fd_sc_hd__inv_2
xpick7 ph7 0 0 vddl vddl pick7 sky130_fd_sc_hd__inv_2
xpick8 ph8 0 0 vddl vddl pick8 sky130_fd_sc_hd__inv_2
xpick9 ph9 0 0 vddl vddl pick9 sky130_fd_sc_hd__inv_2

* DIVIDER AND LINE INPUTS ON PH0
xextra0 ph0 0 0 vddl vddl extra0 sky130_fd_sc_hd__inv_4
xextra1 ph0 0 0 vddl vddl extra1 sky130_fd_sc_hd__inv_4
xextra2 ph0 0 0 vddl vddl extra2 sky130_fd_sc_hd__inv_4

* START
.ic v(xvco.tap0)={vdd / 2 - 0.1} v(xvco.tap5)={vdd / 2 + 0.1}

.options method=trap klu
.tran {max_step} {stop} 0 {max_step}

.control
set num_threads=1
save v(ph0) v(xvco.tap0) v(xvco.tap1) v(xvco.tap2) v(xvco.tap3) v(xvco.tap4)
+ v(xvco.tap5) v(xvco.tap6) v(xvco.tap7) v(xvco.tap8) v(xvco.tap9)
+ v(xvco.top0) v(xvco.top1) v(xvco.top2) v(xvco.top3) v(xvco.top4)
+ v(xvco.bottom0) v(xvco.bottom1) v(xvco.bottom2) v(xvco.bottom3) v(xvco.bottom4)
+ v(xvco.plate0_0) v(xvco.plate0_1) v(xvco.plate0_2) v(xvco.plate0_3)
+ v(xvco.plate1_0) v(xvco.plate1_1) v(xvco.plate1_2) v(xvco.plate1_3)
+ v(xvco.plate2_0) v(xvco.plate2_1) v(xvco.plate2_2) v(xvco.plate2_3)
+ v(xvco.plate3_0) v(xvco.plate3_1) v(xvco.plate3_2) v(xvco.plate3_3)
+ v(xvco.plate4_0) v(xvco.plate4_1) v(xvco.plate4_2) v(xvco.plate4_3)
+ v(xvco.plate5_0) v(xvco.plate5_1) v(xvco.plate5_2) v(xvco.plate5_3)
+ v(xvco.plate6_0) v(xvco.plate6_1) v(xvco.plate6_2) v(xvco.plate6_3)
+ v(xvco.plate7_0) v(xvco.plate7_1) v(xvco.plate7_2) v(xvco.plate7_3)
+ v(xvco.plate8_0) v(xvco.plate8_1) v(xvco.plate8_2) v(xvco.plate8_3)
+ v(xvco.plate9_0) v(xvco.plate9_1) v(xvco.plate9_2) v(xvco.plate9_3)
run
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata waves.dat all
.endc
.end
