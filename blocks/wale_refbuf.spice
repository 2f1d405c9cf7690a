.subckt wale_refbuf ref ref_clk vdda vssa

* INPUT STAGE
XM1 mid ref vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 4 fF on the 50 ohm line
XM2 mid ref vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2x n for a mid-rail trip point

* OUTPUT STAGE
XM3 ref_clk mid vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 30 fF logic plus PFD inputs
XM4 ref_clk mid vdda vdda sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 2x the nfet for even edges

* ESTIMATED WIRE LOADS
* estimates, no layout yet
C1 mid vssa 1f
C2 ref_clk vssa 4f
.ends wale_refbuf
