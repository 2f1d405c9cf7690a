.subckt wale_top ref clk_tile ref_clk fb_clk wide seen_a seen_b stretch
+ n0 n1 n2 n3 n4 band0 band1 band2 band3 icp0 icp1 icp2 icp3 hold preset vpreset0 vpreset1 vpreset2 vpreset3
+ rst_n stretch_en clk_en detect_a detect_b clear_a clear_b
+ len_a0 len_a1 len_a2 len_a3 fine_a0 fine_a1 fine_a2 fine_a3 fine_a4 fine_a5 fine_a6 fine_a7
+ len_b0 len_b1 len_b2 len_b3 fine_b0 fine_b1 fine_b2 fine_b3 fine_b4 fine_b5 fine_b6 fine_b7
+ thr0 thr1 thr2 thr_on_a thr_on_b vdda vssa vtile

* BIAS
xbias ib_cp ib_vco vdda vssa wale_bias

* REFERENCE PATH
xrefbuf ref ref_clk vdda vssa wale_refbuf
xpfd ref_clk fb_clk up upb dn dnb wide vdda vssa wale_pfd

* CHARGE PUMP AND FILTER
xcp up upb dn dnb ib_cp vctrl icp0 icp1 icp2 icp3 hold vdda vssa wale_cp
xlpf vctrl preset vpreset0 vpreset1 vpreset2 vpreset3 vdda vssa wale_lpf

* OSCILLATOR AND FEEDBACK
xvco vctrl ib_vco ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 band0 band1 band2 band3 vdda vssa wale_vco
xdiv ph0 fb_clk n0 n1 n2 n3 n4 rst_n vdda vssa wale_div

* DROOP DETECTOR
* The two launch flops form a Johnson counter, so each line launches ph0
* divided by four and line B one ph0 cycle after line A. ph0 reaches each line
* and sense amplifier through one 0.84/0.42 um inverter, the fan-out that the
* dummy loads on ph1 to ph9 in wale_vco stand for.
xline_a ph0 line_b_state_b dl_a launch_a line_a_state line_a_state_b len_a0 len_a1 len_a2 len_a3
+ fine_a0 fine_a1 fine_a2 fine_a3 fine_a4 fine_a5 fine_a6 fine_a7 thr0 thr1 thr2 thr_on_a vtile vdda vssa wale_dline
xline_b ph0 line_a_state dl_b launch_b line_b_state line_b_state_b len_b0 len_b1 len_b2 len_b3
+ fine_b0 fine_b1 fine_b2 fine_b3 fine_b4 fine_b5 fine_b6 fine_b7 thr0 thr1 thr2 thr_on_b vtile vdda vssa wale_dline
xpd_a dl_a launch_a ph0 late_a seen_a clear_a vdda vssa wale_sapd
xpd_b dl_b launch_b ph0 late_b seen_b clear_b vdda vssa wale_sapd

* PICKER AND OUTPUT
xpicker ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 late_a late_b clk_pick stretch
+ detect_a detect_b stretch_en clk_en rst_n vdda vssa wale_picker
xoutbuf clk_pick clk_tile vdda vssa wale_outbuf

* ESTIMATED WIRE LOADS
* Estimates for the routes between blocks, 0.2 fF/um of metal 2 over the lengths
* the floorplan sketch gives. They go when the top is drawn and extracted.
cw_vctrl vctrl vssa 15f    $ 75 um from filter to V-to-I
cw_ph0 ph0 vssa 20f        $ 100 um to divider, lines and picker; ph1 to ph9 carry the same route inside wale_vco
cw_fb fb_clk vssa 10f      $ 50 um divider to PFD
cw_ref ref_clk vssa 10f    $ 50 um receiver to PFD
cw_up up vssa 4f           $ 20 um PFD to pump
cw_dn dn vssa 4f           $ 20 um PFD to pump
cw_upb upb vssa 4f         $ 20 um PFD to pump
cw_dnb dnb vssa 4f         $ 20 um PFD to pump
cw_pick clk_pick vssa 10f  $ 50 um picker to output buffer
cw_late_a late_a vssa 6f   $ 30 um detector to picker
cw_late_b late_b vssa 6f   $ 30 um detector to picker
cw_state_a line_a_state vssa 4f      $ 20 um line A to line B
cw_state_b line_b_state_b vssa 4f    $ 20 um line B to line A
.ends wale_top
