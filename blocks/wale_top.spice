.subckt wale_top ref clk_tile ref_clk fb_clk wide late_ref late_det stretch
+ n0 n1 n2 n3 n4 band0 band1 band2 band3 icp0 icp1 icp2 hold preset vpreset0 vpreset1 vpreset2 vpreset3
+ rst_n stretch_en clk_en len0 len1 len2 len3 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7
+ thr0 thr1 thr2 trim0 trim1 trim2 trim3 trim4 vdda vssa vtile

* BIAS
xbias ib_cp ib_vco vdda vssa wale_bias

* REFERENCE PATH
xrefbuf ref ref_clk vdda vssa wale_refbuf
xpfd ref_clk fb_clk up upb dn dnb wide vdda vssa wale_pfd

* CHARGE PUMP AND FILTER
xcp up upb dn dnb ib_cp vctrl icp0 icp1 icp2 hold vdda vssa wale_cp
xlpf vctrl preset vpreset0 vpreset1 vpreset2 vpreset3 vdda vssa wale_lpf

* OSCILLATOR AND FEEDBACK
xvco vctrl ib_vco ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 band0 band1 band2 band3 vdda vssa wale_vco
xdiv ph0 fb_clk n0 n1 n2 n3 n4 rst_n vdda vssa wale_div

* DROOP DETECTOR
* The reference line carries the threshold loads and sits at mid trim, so the
* detect line's trim can move either way around it.
xlineref ph0 dl_ref launch_ref len0 len1 len2 len3 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7
+ thr0 thr1 thr2 vssa vssa vssa vssa vdda vtile vdda vssa wale_dline
xlinedet ph0 dl_det launch_det len0 len1 len2 len3 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7
+ vssa vssa vssa trim0 trim1 trim2 trim3 trim4 vtile vdda vssa wale_dline
xpdref dl_ref launch_ref ph0 late_ref vdda vssa wale_sapd
xpddet dl_det launch_det ph0 late_det vdda vssa wale_sapd

* PICKER AND OUTPUT
xpicker ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 late_det clk_pick stretch stretch_en clk_en rst_n
+ vdda vssa wale_picker
xoutbuf clk_pick clk_tile vdda vssa wale_outbuf

* ESTIMATED WIRE LOADS
* Estimates for the routes between blocks, 0.2 fF/um of metal 2 over the lengths
* the floorplan sketch gives. They go when the top is drawn and extracted.
cw_vctrl vctrl vssa 15f    $ 75 um from filter to V-to-I
cw_ph0 ph0 vssa 20f        $ 100 um to divider, lines and picker
cw_fb fb_clk vssa 10f      $ 50 um divider to PFD
cw_ref ref_clk vssa 10f    $ 50 um receiver to PFD
cw_up up vssa 4f           $ 20 um PFD to pump
cw_dn dn vssa 4f           $ 20 um PFD to pump
cw_upb upb vssa 4f         $ 20 um PFD to pump
cw_dnb dnb vssa 4f         $ 20 um PFD to pump
cw_pick clk_pick vssa 10f  $ 50 um picker to output buffer
cw_late late_det vssa 6f   $ 30 um detector to picker
.ends wale_top
