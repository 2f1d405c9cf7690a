.subckt wale_bias ib_cp ib_vco vdda vssa

* CONSTANT-GM CORE
XMN1 nbias nbias vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long L to match the output mirrors
XMN2 pgate nbias degen vssa sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 4x MN1
XMP1 nbias pgate vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1:1 pfet mirror, long L
XMP2 pgate pgate vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1:1 pfet mirror, long L
XR1 degen vssa vssa sky130_fd_pr__res_xhigh_po w=1 l=4.4 $ about 9 kohm sets 10 uA

* START-UP
* The kick sinks pgate to ground, so the pfet mirror drives nbias up. Joining
* pgate to nbias instead would make the core one diode stack, which at -40 C
* carries too little current to release the kick.
XMS1 start vssa vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up, L=20 fails the ss model check
XMS2 start nbias vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of MN1, so it sinks the core current, several times the pull-up's
XMS3 pgate start vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ kick, off once start falls

* OUTPUT SINKS
XMO1 ib_cp nbias vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1x, 10 uA
XMO2 ib_vco nbias vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 2x, 20 uA

* ESTIMATED WIRE LOADS
* Estimates for short local routing, to be replaced by extraction.
CW1 nbias vssa 5f
CW2 pgate vssa 5f
CW3 start vssa 2f
.ends
