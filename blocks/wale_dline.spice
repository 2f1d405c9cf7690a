.subckt wale_dline clk dl_out launch len0 len1 len2 fine0 fine1 fine2 fine3 fine4 thr0 thr1 thr2 trim0 trim1 trim2 trim3 vtile vdda vssa

* TOGGLE FLOP
XMPclk_b clk_b clk vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ min nfet and 2x pfet, as every flop gate unless marked
XMNclk_b clk_b clk vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ min nfet, local clock inverter
XMPclk_d clk_d clk_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 2x pfet, delayed clock inverter
XMNclk_d clk_d clk_b vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ min nfet, delayed clock inverter
XMNmaster_pass master clk_b feedback vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ min nfet, master pass gate
XMPmaster_pass master clk_d feedback vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 2x pfet, master pass gate
XMPmaster_b master_b master vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 2x pfet, master inverter
XMNmaster_b master_b master vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ min nfet, master inverter
XMPmaster_keep master_keep master_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak keeper
XMNmaster_keep master_keep master_b vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ min nfet, weak keeper
XMNmaster_keep_pass master clk_d master_keep vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ min nfet, keeper pass gate
XMPmaster_keep_pass master clk_b master_keep vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 2x pfet, keeper pass gate
XMNslave_pass slave clk_d master_b vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ min nfet, slave pass gate
XMPslave_pass slave clk_b master_b vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 2x pfet, slave pass gate
XMPq q slave vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 2x pfet, slave output inverter
XMNq q slave vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ min nfet, slave output inverter
XMPfeedback feedback q vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 2x pfet, toggle feedback inverter
XMNfeedback feedback q vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ min nfet, toggle feedback inverter
XMNslave_keep_pass slave clk_b feedback vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ min nfet, slave keeper pass gate
XMPslave_keep_pass slave clk_d feedback vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 2x pfet, slave keeper pass gate
XMPlaunch_b launch_b q vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 2x pfet, predriver for launch
XMNlaunch_b launch_b q vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ min nfet, predriver for launch
XMPlaunch launch launch_b vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ 2x, drives line, sense amplifier and wire
XMNlaunch launch launch_b vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 2x, with the pfet

* CODE INVERTERS
XMPlen0_b len0_b len0 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ min size, static codes
XMNlen0_b len0_b len0 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ min size, static codes
XMPlen1_b len1_b len1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ min size, static codes
XMNlen1_b len1_b len1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ min size, static codes
XMPlen2_b len2_b len2 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ min size, static codes
XMNlen2_b len2_b len2 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ min size, static codes

* LINE STAGES
XMPline0 line0 launch vtile vtile sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ lvt at l=0.35 sets 1.2 %/% supply sensitivity
XMNline0 line0 launch vssa vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ half the pfet for equal edges, as every stage
XMPline1 line1 line0 vtile vtile sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ lvt at l=0.35 for supply sensitivity
XMNline1 line1 line0 vssa vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ half the pfet for equal edges
XMPline2 line2 line1 vtile vtile sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ lvt at l=0.35 for supply sensitivity
XMNline2 line2 line1 vssa vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ half the pfet for equal edges
XMPline3 line3 line2 vtile vtile sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ lvt at l=0.35 for supply sensitivity
XMNline3 line3 line2 vssa vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ half the pfet for equal edges
XMPline4 line4 line3 vtile vtile sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ lvt at l=0.35 for supply sensitivity
XMNline4 line4 line3 vssa vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ half the pfet for equal edges
XMPline5 line5 line4 vtile vtile sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ lvt at l=0.35 for supply sensitivity
XMNline5 line5 line4 vssa vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ half the pfet for equal edges
XMPline6 line6 line5 vtile vtile sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ lvt at l=0.35 for supply sensitivity
XMNline6 line6 line5 vssa vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ half the pfet for equal edges
XMPline7 line7 line6 vtile vtile sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ lvt at l=0.35 for supply sensitivity
XMNline7 line7 line6 vssa vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ half the pfet for equal edges
XMPline8 line8 line7 vtile vtile sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ lvt at l=0.35 for supply sensitivity
XMNline8 line8 line7 vssa vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ half the pfet for equal edges
XMPline9 line9 line8 vtile vtile sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ lvt at l=0.35 for supply sensitivity
XMNline9 line9 line8 vssa vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ half the pfet for equal edges
XMPline10 line10 line9 vtile vtile sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ lvt at l=0.35 for supply sensitivity
XMNline10 line10 line9 vssa vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ half the pfet for equal edges
XMPline11 line11 line10 vtile vtile sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ lvt at l=0.35 for supply sensitivity
XMNline11 line11 line10 vssa vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ half the pfet for equal edges
XMPline12 line12 line11 vtile vtile sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ lvt at l=0.35 for supply sensitivity
XMNline12 line12 line11 vssa vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ half the pfet for equal edges
XMPline13 line13 line12 vtile vtile sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ lvt at l=0.35 for supply sensitivity
XMNline13 line13 line12 vssa vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ half the pfet for equal edges
XMPline14 line14 line13 vtile vtile sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ lvt at l=0.35 for supply sensitivity
XMNline14 line14 line13 vssa vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ half the pfet for equal edges
XMPline15 line15 line14 vtile vtile sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ lvt at l=0.35 for supply sensitivity
XMNline15 line15 line14 vssa vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ half the pfet for equal edges
XMPline16 line16 line15 vtile vtile sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ lvt at l=0.35 for supply sensitivity
XMNline16 line16 line15 vssa vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ half the pfet for equal edges
XMPline17 line17 line16 vtile vtile sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ lvt at l=0.35 for supply sensitivity
XMNline17 line17 line16 vssa vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ half the pfet for equal edges
XMPline18 line18 line17 vtile vtile sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ lvt at l=0.35 for supply sensitivity
XMNline18 line18 line17 vssa vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ half the pfet for equal edges
XMPline19 line19 line18 vtile vtile sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ lvt at l=0.35 for supply sensitivity
XMNline19 line19 line18 vssa vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ half the pfet for equal edges
XMPline20 line20 line19 vtile vtile sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ lvt at l=0.35 for supply sensitivity
XMNline20 line20 line19 vssa vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ half the pfet for equal edges
XMPline21 line21 line20 vtile vtile sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ lvt at l=0.35 for supply sensitivity
XMNline21 line21 line20 vssa vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ half the pfet for equal edges
XMPline22 line22 line21 vtile vtile sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ lvt at l=0.35 for supply sensitivity
XMNline22 line22 line21 vssa vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ half the pfet for equal edges
XMPline23 line23 line22 vtile vtile sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ lvt at l=0.35 for supply sensitivity
XMNline23 line23 line22 vssa vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ half the pfet for equal edges
XMPline24 line24 line23 vtile vtile sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ lvt at l=0.35 for supply sensitivity
XMNline24 line24 line23 vssa vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ half the pfet for equal edges
XMPline25 line25 line24 vtile vtile sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ lvt at l=0.35 for supply sensitivity
XMNline25 line25 line24 vssa vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ half the pfet for equal edges
XMPline26 line26 line25 vtile vtile sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ lvt at l=0.35 for supply sensitivity
XMNline26 line26 line25 vssa vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ half the pfet for equal edges
XMPline27 line27 line26 vtile vtile sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ lvt at l=0.35 for supply sensitivity
XMNline27 line27 line26 vssa vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ half the pfet for equal edges
XMPline28 line28 line27 vtile vtile sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ lvt at l=0.35 for supply sensitivity
XMNline28 line28 line27 vssa vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ half the pfet for equal edges
XMPline29 line29 line28 vtile vtile sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ lvt at l=0.35 for supply sensitivity
XMNline29 line29 line28 vssa vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ half the pfet for equal edges
XMPline30 line30 line29 vtile vtile sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ lvt at l=0.35 for supply sensitivity
XMNline30 line30 line29 vssa vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ half the pfet for equal edges
XMPline31 line31 line30 vtile vtile sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ lvt at l=0.35 for supply sensitivity
XMNline31 line31 line30 vssa vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ half the pfet for equal edges
XMPline32 line32 line31 vtile vtile sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ lvt at l=0.35 for supply sensitivity
XMNline32 line32 line31 vssa vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ half the pfet for equal edges
XMPline33 line33 line32 vtile vtile sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ lvt at l=0.35 for supply sensitivity
XMNline33 line33 line32 vssa vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ half the pfet for equal edges
XMPline34 line34 line33 vtile vtile sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ lvt at l=0.35 for supply sensitivity
XMNline34 line34 line33 vssa vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ half the pfet for equal edges

* LENGTH MUX
* len selects tap line6, line8, line10, line12, line16, line20, line26 or line34.
* Segment k ends at the tap for len k and starts after the one before (segment 0 at
* the line input). The taps are spaced about 15 to 25% apart so that the fine range
* covers each coarse step.
XMNlen0_mux0_pass0 len0_mux0 len0_b line6 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ min size pass gates
XMPlen0_mux0_pass0 len0_mux0 len0 line6 vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ min size pass gate, 2x pfet
XMNlen0_mux0_pass1 len0_mux0 len0 line8 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ min size pass gate
XMPlen0_mux0_pass1 len0_mux0 len0_b line8 vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ min size pass gate, 2x pfet
XMPlen0_out0 len0_out0 len0_mux0 vtile vtile sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ 2x, restores the edge after the pass gate
XMNlen0_out0 len0_out0 len0_mux0 vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 2x, with the pfet
XMNlen0_mux1_pass0 len0_mux1 len0_b line10 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ min size pass gate
XMPlen0_mux1_pass0 len0_mux1 len0 line10 vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ min size pass gate, 2x pfet
XMNlen0_mux1_pass1 len0_mux1 len0 line12 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ min size pass gate
XMPlen0_mux1_pass1 len0_mux1 len0_b line12 vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ min size pass gate, 2x pfet
XMPlen0_out1 len0_out1 len0_mux1 vtile vtile sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ 2x, restores the edge after the pass gate
XMNlen0_out1 len0_out1 len0_mux1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 2x, with the pfet
XMNlen0_mux2_pass0 len0_mux2 len0_b line16 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ min size pass gate
XMPlen0_mux2_pass0 len0_mux2 len0 line16 vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ min size pass gate, 2x pfet
XMNlen0_mux2_pass1 len0_mux2 len0 line20 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ min size pass gate
XMPlen0_mux2_pass1 len0_mux2 len0_b line20 vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ min size pass gate, 2x pfet
XMPlen0_out2 len0_out2 len0_mux2 vtile vtile sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ 2x, restores the edge after the pass gate
XMNlen0_out2 len0_out2 len0_mux2 vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 2x, with the pfet
XMNlen0_mux3_pass0 len0_mux3 len0_b line26 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ min size pass gate
XMPlen0_mux3_pass0 len0_mux3 len0 line26 vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ min size pass gate, 2x pfet
XMNlen0_mux3_pass1 len0_mux3 len0 line34 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ min size pass gate
XMPlen0_mux3_pass1 len0_mux3 len0_b line34 vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ min size pass gate, 2x pfet
XMPlen0_out3 len0_out3 len0_mux3 vtile vtile sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ 2x, restores the edge after the pass gate
XMNlen0_out3 len0_out3 len0_mux3 vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 2x, with the pfet
XMNlen1_mux0_pass0 len1_mux0 len1_b len0_out0 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ min size pass gate
XMPlen1_mux0_pass0 len1_mux0 len1 len0_out0 vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ min size pass gate, 2x pfet
XMNlen1_mux0_pass1 len1_mux0 len1 len0_out1 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ min size pass gate
XMPlen1_mux0_pass1 len1_mux0 len1_b len0_out1 vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ min size pass gate, 2x pfet
XMPlen1_out0 len1_out0 len1_mux0 vtile vtile sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ 2x, restores the edge after the pass gate
XMNlen1_out0 len1_out0 len1_mux0 vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 2x, with the pfet
XMNlen1_mux1_pass0 len1_mux1 len1_b len0_out2 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ min size pass gate
XMPlen1_mux1_pass0 len1_mux1 len1 len0_out2 vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ min size pass gate, 2x pfet
XMNlen1_mux1_pass1 len1_mux1 len1 len0_out3 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ min size pass gate
XMPlen1_mux1_pass1 len1_mux1 len1_b len0_out3 vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ min size pass gate, 2x pfet
XMPlen1_out1 len1_out1 len1_mux1 vtile vtile sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ 2x, restores the edge after the pass gate
XMNlen1_out1 len1_out1 len1_mux1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 2x, with the pfet
XMNlen2_mux0_pass0 len2_mux0 len2_b len1_out0 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ min size pass gate
XMPlen2_mux0_pass0 len2_mux0 len2 len1_out0 vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ min size pass gate, 2x pfet
XMNlen2_mux0_pass1 len2_mux0 len2 len1_out1 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ min size pass gate
XMPlen2_mux0_pass1 len2_mux0 len2_b len1_out1 vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ min size pass gate, 2x pfet
XMPlen2_out0 len2_out0 len2_mux0 vtile vtile sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ 2x, restores the edge after the pass gate
XMNlen2_out0 len2_out0 len2_mux0 vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 2x, with the pfet

* LEVEL SHIFTER
* The mux buffers and the inverter below run from vtile. The ratioed shifter
* restores vdda levels at any droop.
XMPshift_b shift_b len2_out0 vtile vtile sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ 2x, drives the shifter nfet
XMNshift_b shift_b len2_out0 vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 2x, with the pfet
XMNshift_low shift_low len2_out0 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ must overpower the pull-up with a drooped gate
XMNshift_high shift_high shift_b vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ must overpower the pull-up with a drooped gate
XMPshift_low shift_low shift_high vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak pull-up against the nfet
XMPshift_high shift_high shift_low vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak pull-up against the nfet
XMPdl_out dl_out shift_low vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ 2x, drives the sense amplifier and wire
XMNdl_out dl_out shift_low vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 2x, with the pfet

* FINE LOADS
* Every coarse segment carries its own share of each bit, sized to its delay, so a
* step stays the same fraction of the line delay at any length. A share below min
* width moves to a later segment, and the loads of a segment take its stages in
* turn. The varactors are at l=0.5 because at min L the fixed overlap capacitance
* outweighs the switched channel. Sized for a step of about 1.05% of the line delay.
XMfine0_segment0_0 fine0 line1 fine0 vdda sky130_fd_pr__pfet_01v8 w=0.52 l=0.5 ad=0.151 as=0.151 pd=1.62 ps=1.62 $ segment 0 share, with mux and shifter
XMfine0_segment4_0 fine0 line13 fine0 vdda sky130_fd_pr__pfet_01v8 w=0.45 l=0.5 ad=0.131 as=0.131 pd=1.48 ps=1.48 $ segments 1 to 4 share
XMfine0_segment6_0 fine0 line21 fine0 vdda sky130_fd_pr__pfet_01v8 w=0.46 l=0.5 ad=0.133 as=0.133 pd=1.5 ps=1.5 $ segments 5 and 6 share
XMfine0_segment7_0 fine0 line27 fine0 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ min width, segment 7 share
XMfine1_segment0_0 fine1 line2 fine1 vdda sky130_fd_pr__pfet_01v8 w=1.04 l=0.5 ad=0.302 as=0.302 pd=2.66 ps=2.66 $ segment 0 share, with mux and shifter
XMfine1_segment2_0 fine1 line9 fine1 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ min width, segments 1 and 2 share
XMfine1_segment4_0 fine1 line14 fine1 vdda sky130_fd_pr__pfet_01v8 w=0.49 l=0.5 ad=0.142 as=0.142 pd=1.56 ps=1.56 $ segments 3 and 4 share
XMfine1_segment5_0 fine1 line17 fine1 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ min width, segment 5 share
XMfine1_segment6_0 fine1 line22 fine1 vdda sky130_fd_pr__pfet_01v8 w=0.49 l=0.5 ad=0.142 as=0.142 pd=1.56 ps=1.56 $ segment 6 share
XMfine1_segment7_0 fine1 line28 fine1 vdda sky130_fd_pr__pfet_01v8 w=0.73 l=0.5 ad=0.212 as=0.212 pd=2.04 ps=2.04 $ segment 7 share
XMfine2_segment0_0 fine2 line3 fine2 vdda sky130_fd_pr__pfet_01v8 w=2.07 l=0.5 ad=0.6 as=0.6 pd=4.72 ps=4.72 $ segment 0 share, with mux and shifter
XMfine2_segment1_0 fine2 line7 fine2 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ min width, segment 1 share
XMfine2_segment3_0 fine2 line11 fine2 vdda sky130_fd_pr__pfet_01v8 w=0.68 l=0.5 ad=0.197 as=0.197 pd=1.94 ps=1.94 $ segments 2 and 3 share
XMfine2_segment4_0 fine2 line15 fine2 vdda sky130_fd_pr__pfet_01v8 w=0.72 l=0.5 ad=0.209 as=0.209 pd=2.02 ps=2.02 $ segment 4 share
XMfine2_segment5_0 fine2 line18 fine2 vdda sky130_fd_pr__pfet_01v8 w=0.73 l=0.5 ad=0.212 as=0.212 pd=2.04 ps=2.04 $ segment 5 share
XMfine2_segment6_0 fine2 line23 fine2 vdda sky130_fd_pr__pfet_01v8 w=1.09 l=0.5 ad=0.316 as=0.316 pd=2.76 ps=2.76 $ segment 6 share
XMfine2_segment7_0 fine2 line29 fine2 vdda sky130_fd_pr__pfet_01v8 w=1.46 l=0.5 ad=0.423 as=0.423 pd=3.5 ps=3.5 $ segment 7 share
XMfine3_segment0_0 fine3 line4 fine3 vdda sky130_fd_pr__pfet_01v8 w=2.07 l=0.5 ad=0.6 as=0.6 pd=4.72 ps=4.72 $ segment 0 share, with mux and shifter, split over two stages
XMfine3_segment0_1 fine3 line5 fine3 vdda sky130_fd_pr__pfet_01v8 w=2.07 l=0.5 ad=0.6 as=0.6 pd=4.72 ps=4.72 $ segment 0 share, with mux and shifter, split over two stages
XMfine3_segment1_0 fine3 line8 fine3 vdda sky130_fd_pr__pfet_01v8 w=0.74 l=0.5 ad=0.215 as=0.215 pd=2.06 ps=2.06 $ segment 1 share
XMfine3_segment2_0 fine3 line10 fine3 vdda sky130_fd_pr__pfet_01v8 w=0.73 l=0.5 ad=0.212 as=0.212 pd=2.04 ps=2.04 $ segment 2 share
XMfine3_segment3_0 fine3 line12 fine3 vdda sky130_fd_pr__pfet_01v8 w=0.72 l=0.5 ad=0.209 as=0.209 pd=2.02 ps=2.02 $ segment 3 share
XMfine3_segment4_0 fine3 line16 fine3 vdda sky130_fd_pr__pfet_01v8 w=1.46 l=0.5 ad=0.423 as=0.423 pd=3.5 ps=3.5 $ segment 4 share
XMfine3_segment5_0 fine3 line19 fine3 vdda sky130_fd_pr__pfet_01v8 w=1.46 l=0.5 ad=0.423 as=0.423 pd=3.5 ps=3.5 $ segment 5 share
XMfine3_segment6_0 fine3 line24 fine3 vdda sky130_fd_pr__pfet_01v8 w=2.18 l=0.5 ad=0.632 as=0.632 pd=4.94 ps=4.94 $ segment 6 share
XMfine3_segment7_0 fine3 line30 fine3 vdda sky130_fd_pr__pfet_01v8 w=2.91 l=0.5 ad=0.844 as=0.844 pd=6.4 ps=6.4 $ segment 7 share
XMfine4_segment0_0 fine4 line6 fine4 vdda sky130_fd_pr__pfet_01v8 w=2.77 l=0.5 ad=0.803 as=0.803 pd=6.12 ps=6.12 $ segment 0 share, with mux and shifter, split over three stages
XMfine4_segment0_1 fine4 line1 fine4 vdda sky130_fd_pr__pfet_01v8 w=2.77 l=0.5 ad=0.803 as=0.803 pd=6.12 ps=6.12 $ segment 0 share, with mux and shifter, split over three stages
XMfine4_segment0_2 fine4 line2 fine4 vdda sky130_fd_pr__pfet_01v8 w=2.77 l=0.5 ad=0.803 as=0.803 pd=6.12 ps=6.12 $ segment 0 share, with mux and shifter, split over three stages
XMfine4_segment1_0 fine4 line7 fine4 vdda sky130_fd_pr__pfet_01v8 w=1.45 l=0.5 ad=0.42 as=0.42 pd=3.48 ps=3.48 $ segment 1 share
XMfine4_segment2_0 fine4 line9 fine4 vdda sky130_fd_pr__pfet_01v8 w=1.45 l=0.5 ad=0.42 as=0.42 pd=3.48 ps=3.48 $ segment 2 share
XMfine4_segment3_0 fine4 line11 fine4 vdda sky130_fd_pr__pfet_01v8 w=1.46 l=0.5 ad=0.423 as=0.423 pd=3.5 ps=3.5 $ segment 3 share
XMfine4_segment4_0 fine4 line13 fine4 vdda sky130_fd_pr__pfet_01v8 w=2.91 l=0.5 ad=0.844 as=0.844 pd=6.4 ps=6.4 $ segment 4 share
XMfine4_segment5_0 fine4 line20 fine4 vdda sky130_fd_pr__pfet_01v8 w=2.91 l=0.5 ad=0.844 as=0.844 pd=6.4 ps=6.4 $ segment 5 share
XMfine4_segment6_0 fine4 line25 fine4 vdda sky130_fd_pr__pfet_01v8 w=2.18 l=0.5 ad=0.632 as=0.632 pd=4.94 ps=4.94 $ segment 6 share, split over two stages
XMfine4_segment6_1 fine4 line26 fine4 vdda sky130_fd_pr__pfet_01v8 w=2.18 l=0.5 ad=0.632 as=0.632 pd=4.94 ps=4.94 $ segment 6 share, split over two stages
XMfine4_segment7_0 fine4 line31 fine4 vdda sky130_fd_pr__pfet_01v8 w=2.92 l=0.5 ad=0.847 as=0.847 pd=6.42 ps=6.42 $ segment 7 share, split over two stages
XMfine4_segment7_1 fine4 line32 fine4 vdda sky130_fd_pr__pfet_01v8 w=2.92 l=0.5 ad=0.847 as=0.847 pd=6.42 ps=6.42 $ segment 7 share, split over two stages

* THRESHOLD LOADS
* Split by segment as the fine loads, for a step of 1.25% of the line delay.
XMthr0_segment0_0 thr0 line3 thr0 vdda sky130_fd_pr__pfet_01v8 w=0.62 l=0.5 ad=0.18 as=0.18 pd=1.82 ps=1.82 $ segment 0 share, with mux and shifter
XMthr0_segment3_0 thr0 line12 thr0 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ min width, segments 1 to 3 share
XMthr0_segment5_0 thr0 line17 thr0 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ min width, segments 4 and 5 share
XMthr0_segment7_0 thr0 line33 thr0 vdda sky130_fd_pr__pfet_01v8 w=0.67 l=0.5 ad=0.194 as=0.194 pd=1.92 ps=1.92 $ segments 6 and 7 share
XMthr1_segment0_0 thr1 line4 thr1 vdda sky130_fd_pr__pfet_01v8 w=1.24 l=0.5 ad=0.36 as=0.36 pd=3.06 ps=3.06 $ segment 0 share, with mux and shifter
XMthr1_segment2_0 thr1 line10 thr1 vdda sky130_fd_pr__pfet_01v8 w=0.43 l=0.5 ad=0.125 as=0.125 pd=1.44 ps=1.44 $ segments 1 and 2 share
XMthr1_segment4_0 thr1 line14 thr1 vdda sky130_fd_pr__pfet_01v8 w=0.65 l=0.5 ad=0.189 as=0.189 pd=1.88 ps=1.88 $ segments 3 and 4 share
XMthr1_segment5_0 thr1 line18 thr1 vdda sky130_fd_pr__pfet_01v8 w=0.43 l=0.5 ad=0.125 as=0.125 pd=1.44 ps=1.44 $ segment 5 share
XMthr1_segment6_0 thr1 line21 thr1 vdda sky130_fd_pr__pfet_01v8 w=0.65 l=0.5 ad=0.189 as=0.189 pd=1.88 ps=1.88 $ segment 6 share
XMthr1_segment7_0 thr1 line34 thr1 vdda sky130_fd_pr__pfet_01v8 w=0.87 l=0.5 ad=0.252 as=0.252 pd=2.32 ps=2.32 $ segment 7 share
XMthr2_segment0_0 thr2 line5 thr2 vdda sky130_fd_pr__pfet_01v8 w=2.47 l=0.5 ad=0.716 as=0.716 pd=5.52 ps=5.52 $ segment 0 share, with mux and shifter
XMthr2_segment1_0 thr2 line8 thr2 vdda sky130_fd_pr__pfet_01v8 w=0.43 l=0.5 ad=0.125 as=0.125 pd=1.44 ps=1.44 $ segment 1 share
XMthr2_segment2_0 thr2 line9 thr2 vdda sky130_fd_pr__pfet_01v8 w=0.44 l=0.5 ad=0.128 as=0.128 pd=1.46 ps=1.46 $ segment 2 share
XMthr2_segment3_0 thr2 line11 thr2 vdda sky130_fd_pr__pfet_01v8 w=0.43 l=0.5 ad=0.125 as=0.125 pd=1.44 ps=1.44 $ segment 3 share
XMthr2_segment4_0 thr2 line15 thr2 vdda sky130_fd_pr__pfet_01v8 w=0.87 l=0.5 ad=0.252 as=0.252 pd=2.32 ps=2.32 $ segment 4 share
XMthr2_segment5_0 thr2 line19 thr2 vdda sky130_fd_pr__pfet_01v8 w=0.86 l=0.5 ad=0.249 as=0.249 pd=2.3 ps=2.3 $ segment 5 share
XMthr2_segment6_0 thr2 line22 thr2 vdda sky130_fd_pr__pfet_01v8 w=1.3 l=0.5 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ segment 6 share
XMthr2_segment7_0 thr2 line27 thr2 vdda sky130_fd_pr__pfet_01v8 w=1.74 l=0.5 ad=0.505 as=0.505 pd=4.06 ps=4.06 $ segment 7 share

* TRIM LOADS
* Trim steps on segment 0, at the varactor length of the fine loads.
XMtrim0 trim0 line3 trim0 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ min width, so trim0 weighs as much as trim1
XMtrim1 trim1 line4 trim1 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ min width trim step
XMtrim2 trim2 line5 trim2 vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 2x trim1
XMtrim3 trim3 line6 trim3 vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.5 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ 4x trim1

* ESTIMATED WIRE LOADS
Cwire_launch launch vssa 5f $ estimate, launch to the line and sense amplifier
Cwire_dl_out dl_out vssa 3f $ estimate, dl_out to the sense amplifier
.ends wale_dline
