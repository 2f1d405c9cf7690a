.subckt wale_outbuf clk_pick clk_tile vdda vssa

* FIRST STAGE
XM1 mid clk_pick vdda vdda sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ fanout 4 from the picker output
XM2 mid clk_pick vssa vssa sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ half the pfet for a mid-rail trip

* OUTPUT STAGE
XM3 clk_tile mid vdda vdda sky130_fd_pr__pfet_01v8 w=3 l=0.15 m=4 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 110 fF load at fanout 4
XM4 clk_tile mid vssa vssa sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 m=4 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ half the pfet, four fingers

* ESTIMATED WIRE LOADS
* estimates, no layout yet
C1 mid vssa 2f
.ends wale_outbuf
