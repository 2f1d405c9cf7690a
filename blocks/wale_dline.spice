.subckt wale_dline clk dl_out launch len0 len1 len2 len3 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7
+ thr0 thr1 thr2 trim0 trim1 trim2 trim3 trim4 vtile vdda vssa

* TOGGLE FLOP ON VTILE
* A true single-phase flop keeps clock to launch near one gate. Its nodes are
* dynamic, which holds because ph0 runs whenever the detector is read.
XMPfirst_data first_mid launch_int vtile vtile sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMPfirst_clock first clk first_mid vtile sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNfirst_data first launch_int vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPsecond_clock second clk vtile vtile sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNsecond_data second first second_mid vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 2x for the two-high stack
XMNsecond_clock second_mid clk vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 2x for the two-high stack
XMPlaunch_int launch_int second vtile vtile sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62 $ 3x, drives the line, the shifter and its own input
XMNlaunch_int launch_int clk launch_mid vssa sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62 $ 3x, two-high stack
XMNlaunch_data launch_mid second vssa vssa sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62 $ 3x, two-high stack

* LAUNCH COPY TO VDDA
XMPlaunch_b launch_b launch_int vtile vtile sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNlaunch_b launch_b launch_int vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMNlaunch_set launch_shift_b launch_int vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ must overpower the pull-up at a 30% droop
XMNlaunch_reset launch_shift launch_b vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ must overpower the pull-up at a 30% droop
XMPlaunch_set launch_shift_b launch_shift vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak cross pair
XMPlaunch_reset launch_shift launch_shift_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak cross pair
XMPlaunch launch launch_shift_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNlaunch launch launch_shift_b vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* CODE BUFFERS ON VTILE, 2x for the varactor lines
* A plain inverter on vtile takes each static vdda-level code. This holds while
* vtile stays within a threshold of vdda, which the supply ranges keep.
XMPlen0_b len0_b len0 vtile vtile sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XMNlen0_b len0_b len0 vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMPlen0_t len0_t len0_b vtile vtile sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XMNlen0_t len0_t len0_b vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMPlen1_b len1_b len1 vtile vtile sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XMNlen1_b len1_b len1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMPlen1_t len1_t len1_b vtile vtile sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XMNlen1_t len1_t len1_b vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMPlen2_b len2_b len2 vtile vtile sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XMNlen2_b len2_b len2 vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMPlen2_t len2_t len2_b vtile vtile sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XMNlen2_t len2_t len2_b vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMPlen3_b len3_b len3 vtile vtile sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XMNlen3_b len3_b len3 vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMPlen3_t len3_t len3_b vtile vtile sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XMNlen3_t len3_t len3_b vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMPfine0_b fine0_b fine0 vtile vtile sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XMNfine0_b fine0_b fine0 vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMPfine1_b fine1_b fine1 vtile vtile sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XMNfine1_b fine1_b fine1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMPfine2_b fine2_b fine2 vtile vtile sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XMNfine2_b fine2_b fine2 vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMPfine3_b fine3_b fine3 vtile vtile sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XMNfine3_b fine3_b fine3 vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMPfine4_b fine4_b fine4 vtile vtile sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XMNfine4_b fine4_b fine4 vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMPfine5_b fine5_b fine5 vtile vtile sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XMNfine5_b fine5_b fine5 vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMPfine6_b fine6_b fine6 vtile vtile sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XMNfine6_b fine6_b fine6 vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMPfine7_b fine7_b fine7 vtile vtile sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XMNfine7_b fine7_b fine7 vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMPthr0_b thr0_b thr0 vtile vtile sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XMNthr0_b thr0_b thr0 vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMPthr1_b thr1_b thr1 vtile vtile sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XMNthr1_b thr1_b thr1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMPthr2_b thr2_b thr2 vtile vtile sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XMNthr2_b thr2_b thr2 vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMPtrim0_b trim0_b trim0 vtile vtile sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XMNtrim0_b trim0_b trim0 vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMPtrim1_b trim1_b trim1 vtile vtile sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XMNtrim1_b trim1_b trim1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMPtrim2_b trim2_b trim2 vtile vtile sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XMNtrim2_b trim2_b trim2 vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMPtrim3_b trim3_b trim3 vtile vtile sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XMNtrim3_b trim3_b trim3 vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMPtrim4_b trim4_b trim4 vtile vtile sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XMNtrim4_b trim4_b trim4 vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* TAP DECODE
XMPlow0_a low0_mid len0_t vtile vtile sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMPlow0_b low0 len1_t low0_mid vtile sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNlow0_a low0 len0_t vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMNlow0_b low0 len1_t vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPlow1_a low1_mid len0_b vtile vtile sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMPlow1_b low1 len1_t low1_mid vtile sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNlow1_a low1 len0_b vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMNlow1_b low1 len1_t vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPlow2_a low2_mid len0_t vtile vtile sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMPlow2_b low2 len1_b low2_mid vtile sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNlow2_a low2 len0_t vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMNlow2_b low2 len1_b vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPlow3_a low3_mid len0_b vtile vtile sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMPlow3_b low3 len1_b low3_mid vtile sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNlow3_a low3 len0_b vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMNlow3_b low3 len1_b vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPhigh0_a high0_mid len2_t vtile vtile sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMPhigh0_b high0 len3_t high0_mid vtile sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNhigh0_a high0 len2_t vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMNhigh0_b high0 len3_t vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPhigh1_a high1_mid len2_b vtile vtile sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMPhigh1_b high1 len3_t high1_mid vtile sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNhigh1_a high1 len2_b vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMNhigh1_b high1 len3_t vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPselect0_b_a select0_b high0 vtile vtile sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMPselect0_b_b select0_b low0 vtile vtile sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNselect0_b_a select0_b high0 select0_b_mid vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMNselect0_b_b select0_b_mid low0 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPselect0 select0 select0_b vtile vtile sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNselect0 select0 select0_b vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPselect1_b_a select1_b high0 vtile vtile sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMPselect1_b_b select1_b low1 vtile vtile sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNselect1_b_a select1_b high0 select1_b_mid vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMNselect1_b_b select1_b_mid low1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPselect1 select1 select1_b vtile vtile sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNselect1 select1 select1_b vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPselect2_b_a select2_b high0 vtile vtile sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMPselect2_b_b select2_b low2 vtile vtile sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNselect2_b_a select2_b high0 select2_b_mid vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMNselect2_b_b select2_b_mid low2 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPselect2 select2 select2_b vtile vtile sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNselect2 select2 select2_b vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPselect3_b_a select3_b high0 vtile vtile sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMPselect3_b_b select3_b low3 vtile vtile sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNselect3_b_a select3_b high0 select3_b_mid vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMNselect3_b_b select3_b_mid low3 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPselect3 select3 select3_b vtile vtile sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNselect3 select3 select3_b vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPselect4_b_a select4_b high1 vtile vtile sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMPselect4_b_b select4_b low0 vtile vtile sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNselect4_b_a select4_b high1 select4_b_mid vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMNselect4_b_b select4_b_mid low0 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPselect4 select4 select4_b vtile vtile sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNselect4 select4 select4_b vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPselect5_b_a select5_b high1 vtile vtile sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMPselect5_b_b select5_b low1 vtile vtile sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNselect5_b_a select5_b high1 select5_b_mid vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMNselect5_b_b select5_b_mid low1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPselect5 select5 select5_b vtile vtile sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNselect5 select5 select5_b vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPselect6_b_a select6_b high1 vtile vtile sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMPselect6_b_b select6_b low2 vtile vtile sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNselect6_b_a select6_b high1 select6_b_mid vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMNselect6_b_b select6_b_mid low2 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPselect6 select6 select6_b vtile vtile sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNselect6 select6 select6_b vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPselect7_b_a select7_b high1 vtile vtile sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMPselect7_b_b select7_b low3 vtile vtile sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNselect7_b_a select7_b high1 select7_b_mid vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMNselect7_b_b select7_b_mid low3 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPselect7 select7 select7_b vtile vtile sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNselect7 select7 select7_b vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* LINE STAGES, pfet twice the nfet for equal edges
* lvt at l=0.35 sets the supply sensitivity near 1.4. Segments 1 and 2 (line3 to
* line6) use standard devices at l=0.15, so the first taps stay about 20% apart.
XMPline1 line1 launch_int vtile vtile sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNline1 line1 launch_int vssa vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPline2 line2 line1 vtile vtile sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNline2 line2 line1 vssa vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPline3 line3 line2 vtile vtile sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNline3 line3 line2 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPline4 line4 line3 vtile vtile sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNline4 line4 line3 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPline5 line5 line4 vtile vtile sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNline5 line5 line4 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPline6 line6 line5 vtile vtile sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNline6 line6 line5 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPline7 line7 line6 vtile vtile sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNline7 line7 line6 vssa vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPline8 line8 line7 vtile vtile sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNline8 line8 line7 vssa vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPline9 line9 line8 vtile vtile sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNline9 line9 line8 vssa vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPline10 line10 line9 vtile vtile sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNline10 line10 line9 vssa vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPline11 line11 line10 vtile vtile sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNline11 line11 line10 vssa vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPline12 line12 line11 vtile vtile sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNline12 line12 line11 vssa vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPline13 line13 line12 vtile vtile sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNline13 line13 line12 vssa vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPline14 line14 line13 vtile vtile sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNline14 line14 line13 vssa vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPline15 line15 line14 vtile vtile sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNline15 line15 line14 vssa vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPline16 line16 line15 vtile vtile sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNline16 line16 line15 vssa vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPline17 line17 line16 vtile vtile sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNline17 line17 line16 vssa vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPline18 line18 line17 vtile vtile sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNline18 line18 line17 vssa vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPline19 line19 line18 vtile vtile sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNline19 line19 line18 vssa vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPline20 line20 line19 vtile vtile sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNline20 line20 line19 vssa vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPline21 line21 line20 vtile vtile sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNline21 line21 line20 vssa vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPline22 line22 line21 vtile vtile sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNline22 line22 line21 vssa vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPline23 line23 line22 vtile vtile sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNline23 line23 line22 vssa vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPline24 line24 line23 vtile vtile sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNline24 line24 line23 vssa vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42

* TAP SELECT
* Taps at line2, 4, 6, 8, 10, 12, 16, 20 and 24 for len 0 to 8. len 9 to 15 select line24.
XMNtap0 tap select0 line2 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPtap0 tap select0_b line2 vtile sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNtap1 tap select1 line4 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPtap1 tap select1_b line4 vtile sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNtap2 tap select2 line6 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPtap2 tap select2_b line6 vtile sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNtap3 tap select3 line8 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPtap3 tap select3_b line8 vtile sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNtap4 tap select4 line10 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPtap4 tap select4_b line10 vtile sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNtap5 tap select5 line12 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPtap5 tap select5_b line12 vtile sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNtap6 tap select6 line16 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPtap6 tap select6_b line16 vtile sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNtap7 tap select7 line20 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPtap7 tap select7_b line20 vtile sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNtap8 tap len3_t line24 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPtap8 tap len3_b line24 vtile sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* OUTPUT STAGE AND SHIFTER TO VDDA
XMPout_b out_b tap vtile vtile sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XMNout_b out_b tap vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNshift_set shift_b tap vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ must overpower the pull-up at a 30% droop
XMNshift_reset shift out_b vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ must overpower the pull-up at a 30% droop
XMPshift_set shift_b shift vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ cross pair
XMPshift_reset shift shift_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ cross pair
XMPdl_out dl_out shift_b vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ 2x, drives the sense amplifier and wire
XMNdl_out dl_out shift_b vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* FINE LOADS
* Each segment carries its own share of every bit, sized to its delay, so a step
* is about 0.17% of the delay from len 1 up. Segment 0 leaves out the flop and
* output stage, which keeps len 0 short and its step near 0.1%. A share below the smallest varactor is the difference of a pair:
* an nfet that turns on with the code beside a minimum pfet that turns off with it.
XMfine0_segment0_on fine0_b line2 fine0_b vssa sky130_fd_pr__nfet_01v8 w=0.57 l=0.15 ad=0.165 as=0.165 pd=1.72 ps=1.72
XMfine0_segment0_off fine0_b line2 fine0_b vtile sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMfine1_segment0_on fine1_b line1 fine1_b vssa sky130_fd_pr__nfet_01v8 w=0.69 l=0.15 ad=0.2 as=0.2 pd=1.96 ps=1.96
XMfine1_segment0_off fine1_b line1 fine1_b vtile sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMfine2_segment0 fine2_b line2 fine2_b vssa sky130_fd_pr__nfet_01v8 w=0.46 l=0.15 ad=0.133 as=0.133 pd=1.5 ps=1.5
XMfine3_segment0 fine3_b line1 fine3_b vssa sky130_fd_pr__nfet_01v8 w=0.93 l=0.15 ad=0.27 as=0.27 pd=2.44 ps=2.44
XMfine4_segment0 fine4_b line2 fine4_b vssa sky130_fd_pr__nfet_01v8 w=0.43 l=0.5 ad=0.125 as=0.125 pd=1.44 ps=1.44
XMfine5_segment0 fine5_b line1 fine5_b vssa sky130_fd_pr__nfet_01v8 w=0.86 l=0.5 ad=0.249 as=0.249 pd=2.3 ps=2.3
XMfine6_segment0_0 fine6_b line2 fine6_b vssa sky130_fd_pr__nfet_01v8 w=0.86 l=0.5 ad=0.249 as=0.249 pd=2.3 ps=2.3
XMfine6_segment0_1 fine6_b line1 fine6_b vssa sky130_fd_pr__nfet_01v8 w=0.86 l=0.5 ad=0.249 as=0.249 pd=2.3 ps=2.3
XMfine7_segment0_0 fine7_b line2 fine7_b vssa sky130_fd_pr__nfet_01v8 w=1.71 l=0.5 ad=0.496 as=0.496 pd=4 ps=4
XMfine7_segment0_1 fine7_b line1 fine7_b vssa sky130_fd_pr__nfet_01v8 w=1.71 l=0.5 ad=0.496 as=0.496 pd=4 ps=4
XMfine0_segment1_on fine0_b line3 fine0_b vssa sky130_fd_pr__nfet_01v8 w=0.51 l=0.15 ad=0.148 as=0.148 pd=1.6 ps=1.6
XMfine0_segment1_off fine0_b line3 fine0_b vtile sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMfine1_segment1_on fine1_b line4 fine1_b vssa sky130_fd_pr__nfet_01v8 w=0.56 l=0.15 ad=0.162 as=0.162 pd=1.7 ps=1.7
XMfine1_segment1_off fine1_b line4 fine1_b vtile sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMfine2_segment1_on fine2_b line3 fine2_b vssa sky130_fd_pr__nfet_01v8 w=0.66 l=0.15 ad=0.191 as=0.191 pd=1.9 ps=1.9
XMfine2_segment1_off fine2_b line3 fine2_b vtile sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMfine3_segment1_on fine3_b line4 fine3_b vssa sky130_fd_pr__nfet_01v8 w=0.87 l=0.15 ad=0.252 as=0.252 pd=2.32 ps=2.32
XMfine3_segment1_off fine3_b line4 fine3_b vtile sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMfine4_segment1 fine4_b line3 fine4_b vssa sky130_fd_pr__nfet_01v8 w=0.83 l=0.15 ad=0.241 as=0.241 pd=2.24 ps=2.24
XMfine5_segment1 fine5_b line4 fine5_b vssa sky130_fd_pr__nfet_01v8 w=1.66 l=0.15 ad=0.481 as=0.481 pd=3.9 ps=3.9
XMfine6_segment1 fine6_b line3 fine6_b vssa sky130_fd_pr__nfet_01v8 w=0.77 l=0.5 ad=0.223 as=0.223 pd=2.12 ps=2.12
XMfine7_segment1_0 fine7_b line4 fine7_b vssa sky130_fd_pr__nfet_01v8 w=0.77 l=0.5 ad=0.223 as=0.223 pd=2.12 ps=2.12
XMfine7_segment1_1 fine7_b line3 fine7_b vssa sky130_fd_pr__nfet_01v8 w=0.77 l=0.5 ad=0.223 as=0.223 pd=2.12 ps=2.12
XMfine0_segment2_on fine0_b line6 fine0_b vssa sky130_fd_pr__nfet_01v8 w=0.54 l=0.15 ad=0.157 as=0.157 pd=1.66 ps=1.66
XMfine0_segment2_off fine0_b line6 fine0_b vtile sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMfine1_segment2_on fine1_b line5 fine1_b vssa sky130_fd_pr__nfet_01v8 w=0.62 l=0.15 ad=0.18 as=0.18 pd=1.82 ps=1.82
XMfine1_segment2_off fine1_b line5 fine1_b vtile sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMfine2_segment2_on fine2_b line6 fine2_b vssa sky130_fd_pr__nfet_01v8 w=0.79 l=0.15 ad=0.229 as=0.229 pd=2.16 ps=2.16
XMfine2_segment2_off fine2_b line6 fine2_b vtile sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMfine3_segment2 fine3_b line5 fine3_b vssa sky130_fd_pr__nfet_01v8 w=0.67 l=0.15 ad=0.194 as=0.194 pd=1.92 ps=1.92
XMfine4_segment2 fine4_b line6 fine4_b vssa sky130_fd_pr__nfet_01v8 w=1.33 l=0.15 ad=0.386 as=0.386 pd=3.24 ps=3.24
XMfine5_segment2 fine5_b line5 fine5_b vssa sky130_fd_pr__nfet_01v8 w=0.61 l=0.5 ad=0.177 as=0.177 pd=1.8 ps=1.8
XMfine6_segment2_0 fine6_b line6 fine6_b vssa sky130_fd_pr__nfet_01v8 w=0.61 l=0.5 ad=0.177 as=0.177 pd=1.8 ps=1.8
XMfine6_segment2_1 fine6_b line5 fine6_b vssa sky130_fd_pr__nfet_01v8 w=0.61 l=0.5 ad=0.177 as=0.177 pd=1.8 ps=1.8
XMfine7_segment2_0 fine7_b line6 fine7_b vssa sky130_fd_pr__nfet_01v8 w=1.23 l=0.5 ad=0.357 as=0.357 pd=3.04 ps=3.04
XMfine7_segment2_1 fine7_b line5 fine7_b vssa sky130_fd_pr__nfet_01v8 w=1.23 l=0.5 ad=0.357 as=0.357 pd=3.04 ps=3.04
XMfine0_segment3_on fine0_b line7 fine0_b vssa sky130_fd_pr__nfet_01v8 w=0.57 l=0.15 ad=0.165 as=0.165 pd=1.72 ps=1.72
XMfine0_segment3_off fine0_b line7 fine0_b vtile sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMfine1_segment3_on fine1_b line8 fine1_b vssa sky130_fd_pr__nfet_01v8 w=0.69 l=0.15 ad=0.2 as=0.2 pd=1.96 ps=1.96
XMfine1_segment3_off fine1_b line8 fine1_b vtile sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMfine2_segment3 fine2_b line7 fine2_b vssa sky130_fd_pr__nfet_01v8 w=0.47 l=0.15 ad=0.136 as=0.136 pd=1.52 ps=1.52
XMfine3_segment3 fine3_b line8 fine3_b vssa sky130_fd_pr__nfet_01v8 w=0.94 l=0.15 ad=0.273 as=0.273 pd=2.46 ps=2.46
XMfine4_segment3 fine4_b line7 fine4_b vssa sky130_fd_pr__nfet_01v8 w=0.43 l=0.5 ad=0.125 as=0.125 pd=1.44 ps=1.44
XMfine5_segment3 fine5_b line8 fine5_b vssa sky130_fd_pr__nfet_01v8 w=0.87 l=0.5 ad=0.252 as=0.252 pd=2.32 ps=2.32
XMfine6_segment3_0 fine6_b line8 fine6_b vssa sky130_fd_pr__nfet_01v8 w=0.87 l=0.5 ad=0.252 as=0.252 pd=2.32 ps=2.32
XMfine6_segment3_1 fine6_b line7 fine6_b vssa sky130_fd_pr__nfet_01v8 w=0.87 l=0.5 ad=0.252 as=0.252 pd=2.32 ps=2.32
XMfine7_segment3_0 fine7_b line8 fine7_b vssa sky130_fd_pr__nfet_01v8 w=1.73 l=0.5 ad=0.502 as=0.502 pd=4.04 ps=4.04
XMfine7_segment3_1 fine7_b line7 fine7_b vssa sky130_fd_pr__nfet_01v8 w=1.73 l=0.5 ad=0.502 as=0.502 pd=4.04 ps=4.04
XMfine0_segment4_on fine0_b line10 fine0_b vssa sky130_fd_pr__nfet_01v8 w=0.58 l=0.15 ad=0.168 as=0.168 pd=1.74 ps=1.74
XMfine0_segment4_off fine0_b line10 fine0_b vtile sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMfine1_segment4_on fine1_b line9 fine1_b vssa sky130_fd_pr__nfet_01v8 w=0.71 l=0.15 ad=0.206 as=0.206 pd=2 ps=2
XMfine1_segment4_off fine1_b line9 fine1_b vtile sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMfine2_segment4 fine2_b line10 fine2_b vssa sky130_fd_pr__nfet_01v8 w=0.52 l=0.15 ad=0.151 as=0.151 pd=1.62 ps=1.62
XMfine3_segment4 fine3_b line9 fine3_b vssa sky130_fd_pr__nfet_01v8 w=1.04 l=0.15 ad=0.302 as=0.302 pd=2.66 ps=2.66
XMfine4_segment4 fine4_b line10 fine4_b vssa sky130_fd_pr__nfet_01v8 w=0.48 l=0.5 ad=0.139 as=0.139 pd=1.54 ps=1.54
XMfine5_segment4_0 fine5_b line10 fine5_b vssa sky130_fd_pr__nfet_01v8 w=0.48 l=0.5 ad=0.139 as=0.139 pd=1.54 ps=1.54
XMfine5_segment4_1 fine5_b line9 fine5_b vssa sky130_fd_pr__nfet_01v8 w=0.48 l=0.5 ad=0.139 as=0.139 pd=1.54 ps=1.54
XMfine6_segment4_0 fine6_b line10 fine6_b vssa sky130_fd_pr__nfet_01v8 w=0.96 l=0.5 ad=0.278 as=0.278 pd=2.5 ps=2.5
XMfine6_segment4_1 fine6_b line9 fine6_b vssa sky130_fd_pr__nfet_01v8 w=0.96 l=0.5 ad=0.278 as=0.278 pd=2.5 ps=2.5
XMfine7_segment4_0 fine7_b line10 fine7_b vssa sky130_fd_pr__nfet_01v8 w=1.92 l=0.5 ad=0.557 as=0.557 pd=4.42 ps=4.42
XMfine7_segment4_1 fine7_b line9 fine7_b vssa sky130_fd_pr__nfet_01v8 w=1.92 l=0.5 ad=0.557 as=0.557 pd=4.42 ps=4.42
XMfine0_segment5_on fine0_b line11 fine0_b vssa sky130_fd_pr__nfet_01v8 w=0.54 l=0.15 ad=0.157 as=0.157 pd=1.66 ps=1.66
XMfine0_segment5_off fine0_b line11 fine0_b vtile sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMfine1_segment5_on fine1_b line12 fine1_b vssa sky130_fd_pr__nfet_01v8 w=0.62 l=0.15 ad=0.18 as=0.18 pd=1.82 ps=1.82
XMfine1_segment5_off fine1_b line12 fine1_b vtile sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMfine2_segment5_on fine2_b line11 fine2_b vssa sky130_fd_pr__nfet_01v8 w=0.78 l=0.15 ad=0.226 as=0.226 pd=2.14 ps=2.14
XMfine2_segment5_off fine2_b line11 fine2_b vtile sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMfine3_segment5 fine3_b line12 fine3_b vssa sky130_fd_pr__nfet_01v8 w=0.66 l=0.15 ad=0.191 as=0.191 pd=1.9 ps=1.9
XMfine4_segment5 fine4_b line11 fine4_b vssa sky130_fd_pr__nfet_01v8 w=1.32 l=0.15 ad=0.383 as=0.383 pd=3.22 ps=3.22
XMfine5_segment5 fine5_b line12 fine5_b vssa sky130_fd_pr__nfet_01v8 w=0.61 l=0.5 ad=0.177 as=0.177 pd=1.8 ps=1.8
XMfine6_segment5_0 fine6_b line12 fine6_b vssa sky130_fd_pr__nfet_01v8 w=0.61 l=0.5 ad=0.177 as=0.177 pd=1.8 ps=1.8
XMfine6_segment5_1 fine6_b line11 fine6_b vssa sky130_fd_pr__nfet_01v8 w=0.61 l=0.5 ad=0.177 as=0.177 pd=1.8 ps=1.8
XMfine7_segment5_0 fine7_b line12 fine7_b vssa sky130_fd_pr__nfet_01v8 w=1.22 l=0.5 ad=0.354 as=0.354 pd=3.02 ps=3.02
XMfine7_segment5_1 fine7_b line11 fine7_b vssa sky130_fd_pr__nfet_01v8 w=1.22 l=0.5 ad=0.354 as=0.354 pd=3.02 ps=3.02
XMfine0_segment6_on fine0_b line14 fine0_b vssa sky130_fd_pr__nfet_01v8 w=0.62 l=0.15 ad=0.18 as=0.18 pd=1.82 ps=1.82
XMfine0_segment6_off fine0_b line14 fine0_b vtile sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMfine1_segment6_on fine1_b line13 fine1_b vssa sky130_fd_pr__nfet_01v8 w=0.78 l=0.15 ad=0.226 as=0.226 pd=2.14 ps=2.14
XMfine1_segment6_off fine1_b line13 fine1_b vtile sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMfine2_segment6 fine2_b line16 fine2_b vssa sky130_fd_pr__nfet_01v8 w=0.66 l=0.15 ad=0.191 as=0.191 pd=1.9 ps=1.9
XMfine3_segment6 fine3_b line15 fine3_b vssa sky130_fd_pr__nfet_01v8 w=1.32 l=0.15 ad=0.383 as=0.383 pd=3.22 ps=3.22
XMfine4_segment6 fine4_b line14 fine4_b vssa sky130_fd_pr__nfet_01v8 w=0.61 l=0.5 ad=0.177 as=0.177 pd=1.8 ps=1.8
XMfine5_segment6_0 fine5_b line16 fine5_b vssa sky130_fd_pr__nfet_01v8 w=0.61 l=0.5 ad=0.177 as=0.177 pd=1.8 ps=1.8
XMfine5_segment6_1 fine5_b line13 fine5_b vssa sky130_fd_pr__nfet_01v8 w=0.61 l=0.5 ad=0.177 as=0.177 pd=1.8 ps=1.8
XMfine6_segment6_0 fine6_b line14 fine6_b vssa sky130_fd_pr__nfet_01v8 w=1.22 l=0.5 ad=0.354 as=0.354 pd=3.02 ps=3.02
XMfine6_segment6_1 fine6_b line15 fine6_b vssa sky130_fd_pr__nfet_01v8 w=1.22 l=0.5 ad=0.354 as=0.354 pd=3.02 ps=3.02
XMfine7_segment6_0 fine7_b line16 fine7_b vssa sky130_fd_pr__nfet_01v8 w=2.44 l=0.5 ad=0.708 as=0.708 pd=5.46 ps=5.46
XMfine7_segment6_1 fine7_b line13 fine7_b vssa sky130_fd_pr__nfet_01v8 w=2.44 l=0.5 ad=0.708 as=0.708 pd=5.46 ps=5.46
XMfine0_segment7_on fine0_b line17 fine0_b vssa sky130_fd_pr__nfet_01v8 w=0.59 l=0.15 ad=0.171 as=0.171 pd=1.76 ps=1.76
XMfine0_segment7_off fine0_b line17 fine0_b vtile sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMfine1_segment7_on fine1_b line18 fine1_b vssa sky130_fd_pr__nfet_01v8 w=0.72 l=0.15 ad=0.209 as=0.209 pd=2.02 ps=2.02
XMfine1_segment7_off fine1_b line18 fine1_b vtile sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMfine2_segment7 fine2_b line19 fine2_b vssa sky130_fd_pr__nfet_01v8 w=0.53 l=0.15 ad=0.154 as=0.154 pd=1.64 ps=1.64
XMfine3_segment7 fine3_b line20 fine3_b vssa sky130_fd_pr__nfet_01v8 w=1.07 l=0.15 ad=0.31 as=0.31 pd=2.72 ps=2.72
XMfine4_segment7 fine4_b line17 fine4_b vssa sky130_fd_pr__nfet_01v8 w=0.49 l=0.5 ad=0.142 as=0.142 pd=1.56 ps=1.56
XMfine5_segment7_0 fine5_b line18 fine5_b vssa sky130_fd_pr__nfet_01v8 w=0.49 l=0.5 ad=0.142 as=0.142 pd=1.56 ps=1.56
XMfine5_segment7_1 fine5_b line19 fine5_b vssa sky130_fd_pr__nfet_01v8 w=0.49 l=0.5 ad=0.142 as=0.142 pd=1.56 ps=1.56
XMfine6_segment7_0 fine6_b line20 fine6_b vssa sky130_fd_pr__nfet_01v8 w=0.98 l=0.5 ad=0.284 as=0.284 pd=2.54 ps=2.54
XMfine6_segment7_1 fine6_b line17 fine6_b vssa sky130_fd_pr__nfet_01v8 w=0.98 l=0.5 ad=0.284 as=0.284 pd=2.54 ps=2.54
XMfine7_segment7_0 fine7_b line18 fine7_b vssa sky130_fd_pr__nfet_01v8 w=1.97 l=0.5 ad=0.571 as=0.571 pd=4.52 ps=4.52
XMfine7_segment7_1 fine7_b line19 fine7_b vssa sky130_fd_pr__nfet_01v8 w=1.97 l=0.5 ad=0.571 as=0.571 pd=4.52 ps=4.52
XMfine0_segment8_on fine0_b line22 fine0_b vssa sky130_fd_pr__nfet_01v8 w=0.61 l=0.15 ad=0.177 as=0.177 pd=1.8 ps=1.8
XMfine0_segment8_off fine0_b line22 fine0_b vtile sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMfine1_segment8_on fine1_b line21 fine1_b vssa sky130_fd_pr__nfet_01v8 w=0.76 l=0.15 ad=0.22 as=0.22 pd=2.1 ps=2.1
XMfine1_segment8_off fine1_b line21 fine1_b vtile sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMfine2_segment8 fine2_b line24 fine2_b vssa sky130_fd_pr__nfet_01v8 w=0.61 l=0.15 ad=0.177 as=0.177 pd=1.8 ps=1.8
XMfine3_segment8 fine3_b line23 fine3_b vssa sky130_fd_pr__nfet_01v8 w=1.22 l=0.15 ad=0.354 as=0.354 pd=3.02 ps=3.02
XMfine4_segment8 fine4_b line22 fine4_b vssa sky130_fd_pr__nfet_01v8 w=0.56 l=0.5 ad=0.162 as=0.162 pd=1.7 ps=1.7
XMfine5_segment8_0 fine5_b line24 fine5_b vssa sky130_fd_pr__nfet_01v8 w=0.56 l=0.5 ad=0.162 as=0.162 pd=1.7 ps=1.7
XMfine5_segment8_1 fine5_b line21 fine5_b vssa sky130_fd_pr__nfet_01v8 w=0.56 l=0.5 ad=0.162 as=0.162 pd=1.7 ps=1.7
XMfine6_segment8_0 fine6_b line22 fine6_b vssa sky130_fd_pr__nfet_01v8 w=1.13 l=0.5 ad=0.328 as=0.328 pd=2.84 ps=2.84
XMfine6_segment8_1 fine6_b line23 fine6_b vssa sky130_fd_pr__nfet_01v8 w=1.13 l=0.5 ad=0.328 as=0.328 pd=2.84 ps=2.84
XMfine7_segment8_0 fine7_b line24 fine7_b vssa sky130_fd_pr__nfet_01v8 w=2.25 l=0.5 ad=0.652 as=0.652 pd=5.08 ps=5.08
XMfine7_segment8_1 fine7_b line21 fine7_b vssa sky130_fd_pr__nfet_01v8 w=2.25 l=0.5 ad=0.652 as=0.652 pd=5.08 ps=5.08

* THRESHOLD LOADS
* Code k slows the line by k x 1.25% times the supply sensitivity measured on
* this line at tt, segment by segment, so the later segments, whose sensitivity
* is lower, carry less. Segment 0 also covers the flop and output stage.
XMthr0_segment0 thr0_b line1 thr0_b vssa sky130_fd_pr__nfet_01v8 w=0.7 l=0.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMthr1_segment0_0 thr1_b line2 thr1_b vssa sky130_fd_pr__nfet_01v8 w=0.68 l=0.5 ad=0.197 as=0.197 pd=1.94 ps=1.94
XMthr1_segment0_1 thr1_b line1 thr1_b vssa sky130_fd_pr__nfet_01v8 w=0.68 l=0.5 ad=0.197 as=0.197 pd=1.94 ps=1.94
XMthr2_segment0_0 thr2_b line2 thr2_b vssa sky130_fd_pr__nfet_01v8 w=1.42 l=0.5 ad=0.412 as=0.412 pd=3.42 ps=3.42
XMthr2_segment0_1 thr2_b line1 thr2_b vssa sky130_fd_pr__nfet_01v8 w=1.42 l=0.5 ad=0.412 as=0.412 pd=3.42 ps=3.42
XMthr0_segment1 thr0_b line4 thr0_b vssa sky130_fd_pr__nfet_01v8 w=0.66 l=0.15 ad=0.191 as=0.191 pd=1.9 ps=1.9
XMthr1_segment1 thr1_b line3 thr1_b vssa sky130_fd_pr__nfet_01v8 w=1.29 l=0.15 ad=0.374 as=0.374 pd=3.16 ps=3.16
XMthr2_segment1 thr2_b line4 thr2_b vssa sky130_fd_pr__nfet_01v8 w=0.62 l=0.5 ad=0.18 as=0.18 pd=1.82 ps=1.82
XMthr0_segment2 thr0_b line5 thr0_b vssa sky130_fd_pr__nfet_01v8 w=1.06 l=0.15 ad=0.307 as=0.307 pd=2.7 ps=2.7
XMthr1_segment2 thr1_b line6 thr1_b vssa sky130_fd_pr__nfet_01v8 w=0.48 l=0.5 ad=0.139 as=0.139 pd=1.54 ps=1.54
XMthr2_segment2_0 thr2_b line6 thr2_b vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMthr2_segment2_1 thr2_b line5 thr2_b vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMthr0_segment3 thr0_b line8 thr0_b vssa sky130_fd_pr__nfet_01v8 w=1.25 l=0.15 ad=0.362 as=0.362 pd=3.08 ps=3.08
XMthr1_segment3 thr1_b line7 thr1_b vssa sky130_fd_pr__nfet_01v8 w=0.56 l=0.5 ad=0.162 as=0.162 pd=1.7 ps=1.7
XMthr2_segment3_0 thr2_b line8 thr2_b vssa sky130_fd_pr__nfet_01v8 w=0.59 l=0.5 ad=0.171 as=0.171 pd=1.76 ps=1.76
XMthr2_segment3_1 thr2_b line7 thr2_b vssa sky130_fd_pr__nfet_01v8 w=0.59 l=0.5 ad=0.171 as=0.171 pd=1.76 ps=1.76
XMthr0_segment4 thr0_b line9 thr0_b vssa sky130_fd_pr__nfet_01v8 w=1.38 l=0.15 ad=0.4 as=0.4 pd=3.34 ps=3.34
XMthr1_segment4 thr1_b line10 thr1_b vssa sky130_fd_pr__nfet_01v8 w=0.62 l=0.5 ad=0.18 as=0.18 pd=1.82 ps=1.82
XMthr2_segment4_0 thr2_b line10 thr2_b vssa sky130_fd_pr__nfet_01v8 w=0.65 l=0.5 ad=0.189 as=0.189 pd=1.88 ps=1.88
XMthr2_segment4_1 thr2_b line9 thr2_b vssa sky130_fd_pr__nfet_01v8 w=0.65 l=0.5 ad=0.189 as=0.189 pd=1.88 ps=1.88
XMthr0_segment5 thr0_b line12 thr0_b vssa sky130_fd_pr__nfet_01v8 w=0.77 l=0.15 ad=0.223 as=0.223 pd=2.12 ps=2.12
XMthr1_segment5 thr1_b line11 thr1_b vssa sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMthr2_segment5 thr2_b line12 thr2_b vssa sky130_fd_pr__nfet_01v8 w=0.73 l=0.5 ad=0.212 as=0.212 pd=2.04 ps=2.04
XMthr0_segment6 thr0_b line15 thr0_b vssa sky130_fd_pr__nfet_01v8 w=1.54 l=0.15 ad=0.447 as=0.447 pd=3.66 ps=3.66
XMthr1_segment6 thr1_b line14 thr1_b vssa sky130_fd_pr__nfet_01v8 w=0.69 l=0.5 ad=0.2 as=0.2 pd=1.96 ps=1.96
XMthr2_segment6_0 thr2_b line14 thr2_b vssa sky130_fd_pr__nfet_01v8 w=0.73 l=0.5 ad=0.212 as=0.212 pd=2.04 ps=2.04
XMthr2_segment6_1 thr2_b line15 thr2_b vssa sky130_fd_pr__nfet_01v8 w=0.73 l=0.5 ad=0.212 as=0.212 pd=2.04 ps=2.04
XMthr0_segment7 thr0_b line20 thr0_b vssa sky130_fd_pr__nfet_01v8 w=1.24 l=0.15 ad=0.36 as=0.36 pd=3.06 ps=3.06
XMthr1_segment7 thr1_b line17 thr1_b vssa sky130_fd_pr__nfet_01v8 w=0.56 l=0.5 ad=0.162 as=0.162 pd=1.7 ps=1.7
XMthr2_segment7_0 thr2_b line20 thr2_b vssa sky130_fd_pr__nfet_01v8 w=0.59 l=0.5 ad=0.171 as=0.171 pd=1.76 ps=1.76
XMthr2_segment7_1 thr2_b line17 thr2_b vssa sky130_fd_pr__nfet_01v8 w=0.59 l=0.5 ad=0.171 as=0.171 pd=1.76 ps=1.76
XMthr0_segment8 thr0_b line23 thr0_b vssa sky130_fd_pr__nfet_01v8 w=1.43 l=0.15 ad=0.415 as=0.415 pd=3.44 ps=3.44
XMthr1_segment8 thr1_b line22 thr1_b vssa sky130_fd_pr__nfet_01v8 w=0.64 l=0.5 ad=0.186 as=0.186 pd=1.86 ps=1.86
XMthr2_segment8_0 thr2_b line22 thr2_b vssa sky130_fd_pr__nfet_01v8 w=0.67 l=0.5 ad=0.194 as=0.194 pd=1.92 ps=1.92
XMthr2_segment8_1 thr2_b line23 thr2_b vssa sky130_fd_pr__nfet_01v8 w=0.67 l=0.5 ad=0.194 as=0.194 pd=1.92 ps=1.92

* TRIM LOADS
* On segments 0, 2, 4, 6 and 8, each sized to the delay since the one before.
XMtrim0_segment0_on trim0_b line2 trim0_b vssa sky130_fd_pr__nfet_01v8 w=0.57 l=0.15 ad=0.165 as=0.165 pd=1.72 ps=1.72
XMtrim0_segment0_off trim0_b line2 trim0_b vtile sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMtrim1_segment0_on trim1_b line1 trim1_b vssa sky130_fd_pr__nfet_01v8 w=0.69 l=0.15 ad=0.2 as=0.2 pd=1.96 ps=1.96
XMtrim1_segment0_off trim1_b line1 trim1_b vtile sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMtrim2_segment0 trim2_b line2 trim2_b vssa sky130_fd_pr__nfet_01v8 w=0.46 l=0.15 ad=0.133 as=0.133 pd=1.5 ps=1.5
XMtrim3_segment0 trim3_b line1 trim3_b vssa sky130_fd_pr__nfet_01v8 w=0.93 l=0.15 ad=0.27 as=0.27 pd=2.44 ps=2.44
XMtrim4_segment0 trim4_b line2 trim4_b vssa sky130_fd_pr__nfet_01v8 w=0.43 l=0.5 ad=0.125 as=0.125 pd=1.44 ps=1.44
XMtrim0_segment2_on trim0_b line6 trim0_b vssa sky130_fd_pr__nfet_01v8 w=0.57 l=0.15 ad=0.165 as=0.165 pd=1.72 ps=1.72
XMtrim0_segment2_off trim0_b line6 trim0_b vtile sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMtrim1_segment2_on trim1_b line5 trim1_b vssa sky130_fd_pr__nfet_01v8 w=0.68 l=0.15 ad=0.197 as=0.197 pd=1.94 ps=1.94
XMtrim1_segment2_off trim1_b line5 trim1_b vtile sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMtrim2_segment2 trim2_b line6 trim2_b vssa sky130_fd_pr__nfet_01v8 w=0.45 l=0.15 ad=0.131 as=0.131 pd=1.48 ps=1.48
XMtrim3_segment2 trim3_b line5 trim3_b vssa sky130_fd_pr__nfet_01v8 w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38
XMtrim4_segment2 trim4_b line6 trim4_b vssa sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18
XMtrim0_segment4_on trim0_b line10 trim0_b vssa sky130_fd_pr__nfet_01v8 w=0.66 l=0.15 ad=0.191 as=0.191 pd=1.9 ps=1.9
XMtrim0_segment4_off trim0_b line10 trim0_b vtile sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMtrim1_segment4_on trim1_b line9 trim1_b vssa sky130_fd_pr__nfet_01v8 w=0.87 l=0.15 ad=0.252 as=0.252 pd=2.32 ps=2.32
XMtrim1_segment4_off trim1_b line9 trim1_b vtile sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMtrim2_segment4 trim2_b line10 trim2_b vssa sky130_fd_pr__nfet_01v8 w=0.82 l=0.15 ad=0.238 as=0.238 pd=2.22 ps=2.22
XMtrim3_segment4 trim3_b line9 trim3_b vssa sky130_fd_pr__nfet_01v8 w=1.65 l=0.15 ad=0.478 as=0.478 pd=3.88 ps=3.88
XMtrim4_segment4 trim4_b line10 trim4_b vssa sky130_fd_pr__nfet_01v8 w=0.76 l=0.5 ad=0.22 as=0.22 pd=2.1 ps=2.1
XMtrim0_segment6_on trim0_b line14 trim0_b vssa sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMtrim0_segment6_off trim0_b line14 trim0_b vtile sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMtrim1_segment6 trim1_b line15 trim1_b vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMtrim2_segment6 trim2_b line16 trim2_b vssa sky130_fd_pr__nfet_01v8 w=0.99 l=0.15 ad=0.287 as=0.287 pd=2.56 ps=2.56
XMtrim3_segment6 trim3_b line15 trim3_b vssa sky130_fd_pr__nfet_01v8 w=0.46 l=0.5 ad=0.133 as=0.133 pd=1.5 ps=1.5
XMtrim4_segment6 trim4_b line14 trim4_b vssa sky130_fd_pr__nfet_01v8 w=0.91 l=0.5 ad=0.264 as=0.264 pd=2.4 ps=2.4
XMtrim0_segment8_on trim0_b line22 trim0_b vssa sky130_fd_pr__nfet_01v8 w=0.74 l=0.15 ad=0.215 as=0.215 pd=2.06 ps=2.06
XMtrim0_segment8_off trim0_b line22 trim0_b vtile sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMtrim1_segment8 trim1_b line23 trim1_b vssa sky130_fd_pr__nfet_01v8 w=0.57 l=0.15 ad=0.165 as=0.165 pd=1.72 ps=1.72
XMtrim2_segment8 trim2_b line24 trim2_b vssa sky130_fd_pr__nfet_01v8 w=1.14 l=0.15 ad=0.331 as=0.331 pd=2.86 ps=2.86
XMtrim3_segment8 trim3_b line23 trim3_b vssa sky130_fd_pr__nfet_01v8 w=0.53 l=0.5 ad=0.154 as=0.154 pd=1.64 ps=1.64
XMtrim4_segment8_0 trim4_b line22 trim4_b vssa sky130_fd_pr__nfet_01v8 w=0.53 l=0.5 ad=0.154 as=0.154 pd=1.64 ps=1.64
XMtrim4_segment8_1 trim4_b line21 trim4_b vssa sky130_fd_pr__nfet_01v8 w=0.53 l=0.5 ad=0.154 as=0.154 pd=1.64 ps=1.64

* ESTIMATED WIRE LOADS
Cwire_launch launch vssa 3f $ estimate, launch to the sense amplifier
Cwire_dl_out dl_out vssa 3f $ estimate, dl_out to the sense amplifier
Cwire_tap tap vssa 4f $ estimate, nine taps to the select node
.ends wale_dline
