* SHARED LOADS AND STATIC INPUTS OF THE TOP STRETCH DECKS

* LEFT-OUT CLOCK INPUTS ON PH0
* Both delay lines and both sense amplifiers take ph0 through one 0.84/0.42 um
* inverter each, the gates that the dummies on ph1 to ph9 in wale_vco match.
XMlinep line_clock ph0 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMlinen line_clock ph0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Cline_clock line_clock 0 16f $ each inverter's 4 fF output, as in the picker bench

* RATIO N = 16, PUMP HELD AT CODE 4, NO PRESET
Vn0 n0 0 0
Vn1 n1 0 0
Vn2 n2 0 0
Vn3 n3 0 0
Vn4 n4 0 {vdd}
Vicp0 icp0 0 0
Vicp1 icp1 0 0
Vicp2 icp2 0 {vdd}
Vicp3 icp3 0 0
Vhold hold 0 {vdd}
Vup up 0 0
Vupb upb 0 {vdd}
Vdn dn 0 0
Vdnb dnb 0 {vdd}

* BAND
Vband0 band_source0 0 {band0*vdd}
Vband1 band_source1 0 {band1*vdd}
Vband2 band_source2 0 {band2*vdd}
Vband3 band_source3 0 {band3*vdd}
Rband0 band_source0 band0 1k
Rband1 band_source1 band1 1k
Rband2 band_source2 band2 1k
Rband3 band_source3 band3 1k

* TILE LOAD
Xtile clk_tile 0 0 vlogic vlogic tile_clock sky130_fd_sc_hd__clkbuf_16
Ctile_route clk_tile 0 100f $ the port's 100 fF
Ctile_out tile_clock 0 50f $ the tile clock net after the first stage, as in the picker bench
Xflag stretch 0 0 vlogic vlogic stretch_flag sky130_fd_sc_hd__inv_1
