.subckt wale_div_flop d clk q qb vdda vssa

* STAGE 1
XM1 s1 d vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x for the two-high pull-up
XM2 x clk s1 vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x for the two-high pull-up
XM3 x d vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, single pull-down

* STAGE 2
XM4 y clk vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ unit pull-up, precharges y
XM5 y x s2 vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ fast evaluate limits the z dip
XM6 s2 clk vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ clock foot, matches the evaluate device

* STAGE 3
XM7 z y vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ unit pull-up of z
XM8 z y s3 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, clocked pull-down of z
XM9 s3 clk vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum clock foot of stage 3

* OUTPUTS
* z is dynamic and dips when d is low on two edges in a row, so only the
* buffered q and qb leave the cell.
XM10 q z vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ unit inverter, buffers z
XM11 q z vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit inverter, buffers z
XM12 qb q vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ unit inverter, makes qb
XM13 qb q vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit inverter, makes qb
.ends wale_div_flop

.subckt wale_div_mux in0 in1 sel selb y vdda vssa

* PASS GATES
XM1 in0 selb y vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
XM2 in0 sel y vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
XM3 in1 sel y vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
XM4 in1 selb y vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
.ends wale_div_mux

.subckt wale_div_latch d en enb qb vdda vssa

* INPUT GATE
XM1 d en s vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum input pass gate
XM2 d enb s vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum input pass gate

* OUTPUT
XM3 qb s vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ unit inverter, drives the load mux
XM4 qb s vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit inverter, drives the load mux

* FEEDBACK
XM5 f qb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, feedback only
XM6 f qb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, feedback only
XM7 f enb s vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, clocked feedback gate
XM8 f en s vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, clocked feedback gate
.ends wale_div_latch

.subckt wale_div ph0 fb_clk n0 n1 n2 n3 n4 rst_n vdda vssa

* CLOCK BUFFER
XM1 clkb ph0 vdda vdda sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ about 4 fF on ph0
XM2 clkb ph0 vssa vssa sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 $ half the pfet above
XM3 clk clkb vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ seven flops, about 30 fF
XM4 clk clkb vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half the pfet above

* COUNTER
* Counts up from the complement of n to 30, so the load needs no adder.
Xbit0 d0 clk b0 bb0 vdda vssa wale_div_flop
Xbit1 d1 clk b1 bb1 vdda vssa wale_div_flop
Xbit2 d2 clk b2 bb2 vdda vssa wale_div_flop
Xbit3 d3 clk b3 bb3 vdda vssa wale_div_flop
Xbit4 d4 clk b4 bb4 vdda vssa wale_div_flop

* CARRY
XM5 c2b b0 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, parallel pull-up
XM6 c2b b1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, parallel pull-up
XM7 c2b b0 c2s vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x for the two-high stack
XM8 c2s b1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x for the two-high stack
XM9 c2 c2b vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ unit inverter, drives the toggle mux
XM10 c2 c2b vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit inverter, drives the toggle mux
XM11 c3b b0 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, parallel pull-up
XM12 c3b b1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, parallel pull-up
XM13 c3b b2 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, parallel pull-up
XM14 c3b b0 c3s1 vssa sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 3x for the three-high stack
XM15 c3s1 b1 c3s2 vssa sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 3x for the three-high stack
XM16 c3s2 b2 vssa vssa sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 3x for the three-high stack
XM17 c3 c3b vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ unit inverter, drives the toggle mux
XM18 c3 c3b vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit inverter, drives the toggle mux
XM19 c4b b0 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, parallel pull-up
XM20 c4b b1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, parallel pull-up
XM21 c4b b2 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, parallel pull-up
XM22 c4b b3 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, parallel pull-up
XM23 c4b b0 c4s1 vssa sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ four high stack on the critical path
XM24 c4s1 b1 c4s2 vssa sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ four high stack on the critical path
XM25 c4s2 b2 c4s3 vssa sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ four high stack on the critical path
XM26 c4s3 b3 vssa vssa sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ four high stack on the critical path
XM27 c4 c4b vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ unit inverter, drives the toggle mux
XM28 c4 c4b vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit inverter, drives the toggle mux

* TOGGLE
Xtoggle1 b1 bb1 b0 bb0 k1 vdda vssa wale_div_mux
Xtoggle2 b2 bb2 c2 c2b k2 vdda vssa wale_div_mux
Xtoggle3 b3 bb3 c3 c3b k3 vdda vssa wale_div_mux
Xtoggle4 b4 bb4 c4 c4b k4 vdda vssa wale_div_mux

* LOAD AT TERMINAL COUNT
Xload0 bb0 nb0 load loadb d0 vdda vssa wale_div_mux
Xload1 k1 nb1 load loadb d1 vdda vssa wale_div_mux
Xload2 k2 nb2 load loadb d2 vdda vssa wale_div_mux
Xload3 k3 nb3 load loadb d3 vdda vssa wale_div_mux
Xload4 k4 nb4 load loadb d4 vdda vssa wale_div_mux
XM29 loadb tc vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, parallel pull-down
XM30 loadb reset vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, parallel pull-down
XM31 loads tc vdda vdda sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ wide for the two-high pull-up
XM32 loadb reset loads vdda sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ wide for the two-high pull-up
XM33 load loadb vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ ten pass gates
XM34 load loadb vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ half the pfet above

* TERMINAL COUNT
* Decodes state 29, and the flop turns it into a one-period pulse in state 30.
* The flop sees a low d only once a cycle, so its output never dips.
XM35 tcnb b4 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, parallel pull-up
XM36 tcnb b3 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, parallel pull-up
XM37 tcnb b2 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, parallel pull-up
XM38 tcnb b0 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, parallel pull-up
XM39 tcnb b4 tcs1 vssa sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ wide four-high stack, decodes state 29
XM40 tcs1 b3 tcs2 vssa sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ wide four-high stack, decodes state 29
XM41 tcs2 b2 tcs3 vssa sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ wide four-high stack, decodes state 29
XM42 tcs3 b0 vssa vssa sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ wide four-high stack, decodes state 29
Xterminal tcnb clk tcb tc vdda vssa wale_div_flop

* RESET RETIMING
* The counter loads while reset is high. fb_clk then rises on the Nth ph0
* rising edge after rst_n rises.
Xreset rst_n clk reset_n reset vdda vssa wale_div_flop

* RATIO LATCHES
* Open from the load, one period after fb_clk rises, until state 24, and
* while in reset. The logic changes n just after fb_clk rises, while they are
* closed, and they close again at least two periods later (N = 8), so they
* never close on a changing word.
XM43 open b3 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, six periods of slack
XM44 open reset_n vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, six periods of slack
XM45 open b3 opens vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, six periods of slack
XM46 opens reset_n vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, six periods of slack
XM47 openb open vdda vdda sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ drives ten latch gates
XM48 openb open vssa vssa sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 $ half the pfet above
Xratio0 n0 open openb nb0 vdda vssa wale_div_latch
Xratio1 n1 open openb nb1 vdda vssa wale_div_latch
Xratio2 n2 open openb nb2 vdda vssa wale_div_latch
Xratio3 n3 open openb nb3 vdda vssa wale_div_latch
Xratio4 n4 open openb nb4 vdda vssa wale_div_latch

* OUTPUT
* rst_n gates the output directly, so fb_clk is low in reset even without ph0.
XM49 fbn tc vdda vdda sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 $ slow fall keeps the high time over one period
XM50 fbn rst_n vdda vdda sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 $ slow fall keeps the high time
XM51 fbn tc fbs vssa sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ wide stack for a fast fb_clk rise
XM52 fbs rst_n vssa vssa sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ wide stack for a fast fb_clk rise
XM53 fb_clk fbn vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ PFD and logic clock, about 30 fF
XM54 fb_clk fbn vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half the pfet above

* ESTIMATED WIRE LOADS
* estimates, no layout yet
C1 clk vssa 10f
C2 load vssa 5f
C3 loadb vssa 2f
C4 open vssa 3f
C5 openb vssa 3f
C6 tc vssa 2f
C7 fb_clk vssa 5f
.ends wale_div
