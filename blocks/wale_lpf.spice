.subckt wale_lpf vctrl preset vpreset0 vpreset1 vpreset2 vpreset3 vdda vssa

* LOOP FILTER
XR c1top vctrl vssa sky130_fd_pr__res_xhigh_po w=1 l=5.65 $ 12 kohm
XC1 c1top vssa sky130_fd_pr__cap_mim_m3_1 w=25 l=25 m=32 $ 32 units of 1.25 pF
XC2 vctrl vssa sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF

* PRESET LADDER, 18 UNITS OF 2 KOHM, WIDE FOR MATCHING
* Taps are fractions of vdda, every 0.1 V from 0.4 to 1.4 V at 1.8 V. About 50 uA keeps the mid tap near 9 kohm, so C1 settles in a few microseconds.
XRL1 ladder1 vssa vssa sky130_fd_pr__res_xhigh_po w=2 l=1.9
XRL2 ladder2 ladder1 vssa sky130_fd_pr__res_xhigh_po w=2 l=1.9
XRL3 ladder3 ladder2 vssa sky130_fd_pr__res_xhigh_po w=2 l=1.9
XRL4 tap04 ladder3 vssa sky130_fd_pr__res_xhigh_po w=2 l=1.9
XRL5 tap05 tap04 vssa sky130_fd_pr__res_xhigh_po w=2 l=1.9
XRL6 tap06 tap05 vssa sky130_fd_pr__res_xhigh_po w=2 l=1.9
XRL7 tap07 tap06 vssa sky130_fd_pr__res_xhigh_po w=2 l=1.9
XRL8 tap08 tap07 vssa sky130_fd_pr__res_xhigh_po w=2 l=1.9
XRL9 tap09 tap08 vssa sky130_fd_pr__res_xhigh_po w=2 l=1.9
XRL10 tap10 tap09 vssa sky130_fd_pr__res_xhigh_po w=2 l=1.9
XRL11 tap11 tap10 vssa sky130_fd_pr__res_xhigh_po w=2 l=1.9
XRL12 tap12 tap11 vssa sky130_fd_pr__res_xhigh_po w=2 l=1.9
XRL13 tap13 tap12 vssa sky130_fd_pr__res_xhigh_po w=2 l=1.9
XRL14 tap14 tap13 vssa sky130_fd_pr__res_xhigh_po w=2 l=1.9
XRL15 ladder15 tap14 vssa sky130_fd_pr__res_xhigh_po w=2 l=1.9
XRL16 ladder16 ladder15 vssa sky130_fd_pr__res_xhigh_po w=2 l=1.9
XRL17 ladder17 ladder16 vssa sky130_fd_pr__res_xhigh_po w=2 l=1.9
XRL18 vdda ladder17 vssa sky130_fd_pr__res_xhigh_po w=2 l=1.9

* CODE INVERTERS
XMI0P vpreset0b vpreset0 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMI0N vpreset0b vpreset0 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI1P vpreset1b vpreset1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMI1N vpreset1b vpreset1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI2P vpreset2b vpreset2 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMI2N vpreset2b vpreset2 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI3P vpreset3b vpreset3 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMI3N vpreset3b vpreset3 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIPP presetb preset vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMIPN presetb preset vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* LOW PAIR PREDECODE
XMLOW0PA low0s vpreset0 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMLOW0PB low0 vpreset1 low0s vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMLOW0NA low0 vpreset0 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLOW0NB low0 vpreset1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLOW0IP low0b low0 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMLOW0IN low0b low0 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLOW1PA low1s vpreset0b vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMLOW1PB low1 vpreset1 low1s vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMLOW1NA low1 vpreset0b vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLOW1NB low1 vpreset1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLOW1IP low1b low1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMLOW1IN low1b low1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLOW2PA low2s vpreset0 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMLOW2PB low2 vpreset1b low2s vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMLOW2NA low2 vpreset0 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLOW2NB low2 vpreset1b vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLOW2IP low2b low2 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMLOW2IN low2b low2 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLOW3PA low3s vpreset0b vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMLOW3PB low3 vpreset1b low3s vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMLOW3NA low3 vpreset0b vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLOW3NB low3 vpreset1b vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLOW3IP low3b low3 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMLOW3IN low3b low3 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* HIGH PAIR PREDECODE
XMHIGH0PA high0s vpreset2 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMHIGH0PB high0 vpreset3 high0s vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMHIGH0NA high0 vpreset2 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMHIGH0NB high0 vpreset3 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMHIGH0IP high0b high0 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMHIGH0IN high0b high0 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMHIGH1PA high1s vpreset2b vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMHIGH1PB high1 vpreset3 high1s vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMHIGH1NA high1 vpreset2b vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMHIGH1NB high1 vpreset3 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMHIGH1IP high1b high1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMHIGH1IN high1b high1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMHIGH2PA high2s vpreset2 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMHIGH2PB high2 vpreset3b high2s vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMHIGH2NA high2 vpreset2 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMHIGH2NB high2 vpreset3b vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMHIGH2IP high2b high2 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMHIGH2IN high2b high2 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMHIGH3PA high3s vpreset2b vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMHIGH3PB high3 vpreset3b high3s vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMHIGH3NA high3 vpreset2b vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMHIGH3NB high3 vpreset3b vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMHIGH3IP high3b high3 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMHIGH3IN high3b high3 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* TAP SELECT WITHIN A GROUP
* Low-threshold pass gates, 2/0.15 and 4/0.35 um, because a standard pfet barely conducts at the 1.0 V taps.
XMG0T0N group0 low0 tap04 vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMG0T0P group0 low0b tap04 vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMG0T1N group0 low1 tap05 vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMG0T1P group0 low1b tap05 vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMG0T2N group0 low2 tap06 vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMG0T2P group0 low2b tap06 vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMG0T3N group0 low3 tap07 vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMG0T3P group0 low3b tap07 vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMG1T0N group1 low0 tap08 vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMG1T0P group1 low0b tap08 vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMG1T1N group1 low1 tap09 vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMG1T1P group1 low1b tap09 vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMG1T2N group1 low2 tap10 vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMG1T2P group1 low2b tap10 vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMG1T3N group1 low3 tap11 vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMG1T3P group1 low3b tap11 vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMG2T0N group2 low0 tap12 vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMG2T0P group2 low0b tap12 vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMG2T1N group2 low1 tap13 vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMG2T1P group2 low1b tap13 vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Codes 10 and 11 both take the 1.4 V tap, so vpreset1 alone selects it.
XMG2T2N group2 vpreset1 tap14 vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMG2T2P group2 vpreset1b tap14 vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* GROUP SELECT
* Codes 12 to 15 take the 1.4 V tap through one switch.
XMS0N tap high0 group0 vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS0P tap high0b group0 vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS1N tap high1 group1 vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS1P tap high1b group1 vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS2N tap high2 group2 vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS2P tap high2b group2 vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS3N tap high3 tap14 vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS3P tap high3b tap14 vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* PRESET SWITCHES
XMPVN vctrl preset tap vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same pass gate as the tap select
XMPVP vctrl presetb tap vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPCN c1top preset tap vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same pass gate as the tap select
XMPCP c1top presetb tap vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ESTIMATED WIRE LOADS
CWVCTRL vctrl vssa 20f
CWC1TOP c1top vssa 20f
CWTAP tap vssa 5f
CWGROUP0 group0 vssa 3f
CWGROUP1 group1 vssa 3f
CWGROUP2 group2 vssa 3f
CWTAP04 tap04 vssa 2f
CWTAP05 tap05 vssa 2f
CWTAP06 tap06 vssa 2f
CWTAP07 tap07 vssa 2f
CWTAP08 tap08 vssa 2f
CWTAP09 tap09 vssa 2f
CWTAP10 tap10 vssa 2f
CWTAP11 tap11 vssa 2f
CWTAP12 tap12 vssa 2f
CWTAP13 tap13 vssa 2f
CWTAP14 tap14 vssa 2f
.ends
