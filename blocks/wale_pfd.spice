.subckt wale_pfd_half clk rst q vdda vssa

* PRECHARGE
XM1 pre clk vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x for the two-high pull-up
XM2 x rst pre vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x for the two-high pull-up
XM3 x rst vssa vssa sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ fast reset of x

* EVALUATE
XM4 y x vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ wins over the keeper on reset
XM5 y clk mid vssa sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ wide evaluate for a fast y fall
XM6 mid x vssa vssa sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ matches the evaluate device

* OUTPUT
XM7 q y vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ drives reset, drivers and window
XM8 q y vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ half the pfet above

* KEEPER
* y floats for up to half a reference cycle, so a weak keeper holds it.
XM9 y q vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, long L
XM10 y q vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, long L

* ESTIMATED WIRE LOADS
* estimates, no layout yet
C1 x vssa 0.5f
C2 y vssa 0.5f
C3 q vssa 1f
.ends wale_pfd_half

.subckt wale_pfd ref_clk fb_clk up upb dn dnb wide vdda vssa

* EDGE FLOPS
Xup ref_clk rst qup vdda vssa wale_pfd_half
Xdn fb_clk rst qdn vdda vssa wale_pfd_half

* RESET PATH
XM1 rst0 qup vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ unit pull-up, each acts alone
XM2 rst0 qdn vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ unit pull-up, each acts alone
XM3 rst0 qup stack vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x for the two-high stack
XM4 stack qdn vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x for the two-high stack
XM5 rst1 rst0 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ sets the reset delay
XM6 rst1 rst0 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ half the pfet above
XM7 rst2 rst1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ sets the reset delay
XM8 rst2 rst1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ half the pfet above
XM9 rst rst2 vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ drives both flops
XM10 rst rst2 vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ half the pfet above

* UP DRIVERS
XM11 upa qup vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ unit inverter, pre-driver
XM12 upa qup vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ half the pfet above
XM13 up upa vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 fF switch gate
XM14 up upa vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half the pfet above
XM15 qup vdda upc vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pass gate matches one inverter
XM16 qup vssa upc vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x nfet, as in an inverter
XM17 upb upc vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 fF switch gate
XM18 upb upc vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half the pfet above

* DOWN DRIVERS
XM19 dna qdn vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ unit inverter, pre-driver
XM20 dna qdn vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ half the pfet above
XM21 dn dna vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 fF switch gate
XM22 dn dna vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half the pfet above
XM23 qdn vdda dnc vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pass gate matches one inverter
XM24 qdn vssa dnc vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x nfet, as in an inverter
XM25 dnb dnc vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 fF switch gate
XM26 dnb dnc vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half the pfet above

* LOCK WINDOW
* The window opens on the first up or dn edge and a latch holds it open until
* ref_clk falls. An OR of the input clocks gives a second edge when fb leads
* by more than its high time, and up or dn alone is too narrow for the chain.
XM27 anyb qup vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, parallel pull-down
XM28 anyb qdn vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, parallel pull-down
XM29 anyp qup vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 2x for the two-high pull-up
XM30 anyb qdn anyp vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 2x for the two-high pull-up
XM31 any anyb vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ unit inverter, drives the window latch
XM32 any anyb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit inverter, drives the window latch
XM33 startedb any vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, latch logic only
XM34 startedb started hold vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, latch logic only
XM35 hold ref_clk vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, latch logic only
XM36 startp any vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ wide top of the pull-up stack
XM37 startedb started startp vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ unit pfet under the wide top
XM38 startedb ref_clk startp vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ unit pfet under the wide top
XM39 started startedb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, feedback only
XM40 started startedb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, feedback only

* WINDOW DELAY
XM41 delay1 startedb vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.62 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long L sets the 1 ns window
XM42 delay1 startedb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.62 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long L, part of the 1 ns window
XM43 delay2 delay1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.62 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long L sets the 1 ns window
XM44 delay2 delay1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.62 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long L, part of the 1 ns window
XM45 delay3 delay2 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.62 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long L sets the 1 ns window
XM46 delay3 delay2 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.62 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long L, part of the 1 ns window
XM47 delay4 delay3 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.62 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long L sets the 1 ns window
XM48 delay4 delay3 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.62 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long L, part of the 1 ns window
XM49 clock delay4 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum L, sharp clock edge
XM50 clock delay4 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ half the pfet above
XM51 clockb clock vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ unit inverter, complementary clock
XM52 clockb clock vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ half the pfet above

* WINDOW FLOP MASTER
XM53 any clockb master vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum input pass gate
XM54 any clock master vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x nfet, as in an inverter
XM55 masterb master vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ unit inverter, master output
XM56 masterb master vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ half the pfet above
XM57 masterf masterb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, feedback only
XM58 masterf masterb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, feedback only
XM59 masterf clock master vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, clocked feedback gate
XM60 masterf clockb master vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, clocked feedback gate

* WINDOW FLOP SLAVE
XM61 masterb clock slave vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum input pass gate
XM62 masterb clockb slave vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x nfet, as in an inverter
XM63 wide slave vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ drives the logic input
XM64 wide slave vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ half the pfet above
XM65 slavef wide vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, feedback only
XM66 slavef wide vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, feedback only
XM67 slavef clockb slave vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, clocked feedback gate
XM68 slavef clock slave vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, clocked feedback gate

* ESTIMATED WIRE LOADS
* estimates, no layout yet
C1 rst vssa 2f
C2 qup vssa 1f
C3 qdn vssa 1f
C4 up vssa 2f
C5 upb vssa 2f
C6 dn vssa 2f
C7 dnb vssa 2f
C8 any vssa 1f
C9 startedb vssa 1f
C10 clock vssa 1f
C11 wide vssa 2f
.ends wale_pfd
