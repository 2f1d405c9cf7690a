.subckt wale_lpf vctrl preset vpreset0 vpreset1 vdda vssa

* LOOP FILTER
XR c1top vctrl vssa sky130_fd_pr__res_xhigh_po w=1 l=5.65 $ 12 kohm
XC1 c1top vssa sky130_fd_pr__cap_mim_m3_1 w=25 l=25 m=32 $ 32 units of 1.25 pF
XC2 vctrl vssa sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF

* PRESET LADDER
* Nine equal units of the loop resistor, so the taps sit at 3/9 to 6/9 of vdda and the ladder draws about 17 uA.
XRL1 ladder1 vssa vssa sky130_fd_pr__res_xhigh_po w=1 l=5.65 $ one unit of the loop resistor
XRL2 ladder2 ladder1 vssa sky130_fd_pr__res_xhigh_po w=1 l=5.65 $ one unit of the loop resistor
XRL3 tap06 ladder2 vssa sky130_fd_pr__res_xhigh_po w=1 l=5.65 $ one unit, tap06 at 3/9 of vdda
XRL4 tap08 tap06 vssa sky130_fd_pr__res_xhigh_po w=1 l=5.65 $ one unit, tap08 at 4/9 of vdda
XRL5 tap10 tap08 vssa sky130_fd_pr__res_xhigh_po w=1 l=5.65 $ one unit, tap10 at 5/9 of vdda
XRL6 tap12 tap10 vssa sky130_fd_pr__res_xhigh_po w=1 l=5.65 $ one unit, tap12 at 6/9 of vdda
XRL7 ladder7 tap12 vssa sky130_fd_pr__res_xhigh_po w=1 l=5.65 $ one unit of the loop resistor
XRL8 ladder8 ladder7 vssa sky130_fd_pr__res_xhigh_po w=1 l=5.65 $ one unit of the loop resistor
XRL9 vdda ladder8 vssa sky130_fd_pr__res_xhigh_po w=1 l=5.65 $ one unit of the loop resistor

* SELECT INVERTERS
XMIVPRESET0P vpreset0b vpreset0 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x the nfet, static select
XMIVPRESET0N vpreset0b vpreset0 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static select
XMIVPRESET1P vpreset1b vpreset1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x the nfet, static select
XMIVPRESET1N vpreset1b vpreset1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static select
XMIPRESETP presetb preset vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x the nfet, slow control
XMIPRESETN presetb preset vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, slow control

* TAP MUX
XMS0N lowpair vpreset0b tap06 vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nfet half of the pass gate
XMS0P lowpair vpreset0 tap06 vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2x the nfet for even on-resistance
XMS1N lowpair vpreset0 tap08 vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nfet half of the pass gate
XMS1P lowpair vpreset0b tap08 vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2x the nfet for even on-resistance
XMS2N highpair vpreset0b tap10 vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nfet half of the pass gate
XMS2P highpair vpreset0 tap10 vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2x the nfet for even on-resistance
XMS3N highpair vpreset0 tap12 vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nfet half of the pass gate
XMS3P highpair vpreset0b tap12 vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2x the nfet for even on-resistance
XMSLN tap vpreset1b lowpair vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nfet half of the pass gate
XMSLP tap vpreset1 lowpair vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2x the nfet for even on-resistance
XMSHN tap vpreset1 highpair vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nfet half of the pass gate
XMSHP tap vpreset1b highpair vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2x the nfet for even on-resistance

* PRESET SWITCHES
XMPVN vctrl preset tap vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same pass gate as the tap mux
XMPVP vctrl presetb tap vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same pass gate as the tap mux
XMPCN c1top preset tap vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same pass gate as the tap mux
XMPCP c1top presetb tap vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same pass gate as the tap mux

* ESTIMATED WIRE LOADS
* Estimates for local routing, to be replaced by extraction.
CWVCTRL vctrl vssa 20f
CWC1TOP c1top vssa 20f
CWTAP tap vssa 5f
CWLOWPAIR lowpair vssa 3f
CWHIGHPAIR highpair vssa 3f
.ends
