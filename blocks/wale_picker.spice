* One select stage of the phase picker. The select flop is a C2MOS master-slave
* pair on its own phase, so sel moves only while ph is low. The successor's select
* clears it through the slave, which keeps exactly one stage selected.
.subckt wale_picker_stage ph prev next go force clear_n sel selb latched phb vdda vssa

* CLOCK INVERTER
XM1 phb ph vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x pfet for equal edges
XM2 phb ph vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum nfet, clock inverter

* MASTER, OPEN WHILE PH HIGH
* A low clear_n deselects the stage at the next falling edge of ph.
XM3 up1 force vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x minimum, master pull-up
XM4 up2 sel up1 vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x minimum, master pull-up
XM5 up3 go up2 vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x minimum, master pull-up
XM6 up3 prev up2 vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x minimum, master pull-up
XM7 master phb up3 vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ clock next to the stored node
XM8 master ph dn1 vssa sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ clock next to the stored node
XM9 dn0 force vssa vssa sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ as wide as the go path
XM10 dn0 sel vssa vssa sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ as wide as the go path
XM11 dn0 go dn2 vssa sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ go path settles within 0.4T at ss
XM12 dn2 prev vssa vssa sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ go path settles within 0.4T at ss
XM13 up3 clear_n vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x minimum, reset pull-up
XM14 dn1 clear_n dn0 vssa sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ go path settles within 0.4T at ss

* SLAVE, OPEN WHILE PH LOW
* The successor's select has to rise and clear this one within 0.4T, before ph
* rises again, hence the wide devices.
XM15 sp1 master vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ three in series, fast hand-over
XM16 sp2 next sp1 vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ three in series, fast hand-over
XM17 sel ph sp2 vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ three in series, fast hand-over
XM18 sel phb sn1 vssa sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ fast clear
XM19 sn1 master vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, clears sel only in reset
XM20 sn1 next vssa vssa sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ fast clear

* HOLD LATCH, OPEN WHILE PH HIGH
* The successor samples this copy, which is frozen before sel can change, so the
* select never advances twice in one cycle.
XM21 lp1 sel vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x minimum, hold latch
XM22 latchb phb lp1 vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x minimum, hold latch
XM23 latchb ph ln1 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, hold latch
XM24 ln1 sel vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, hold latch
XM25 latched latchb vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x pfet, drives the next stage
XM26 latched latchb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum nfet, drives the next stage

* KEEPERS, MINIMUM SIZE
* Each dynamic node is held by a clocked inverter while its driver is off, so a
* level left near mid-rail by a late input is pulled to a rail and never fought.
XM27 masterb master vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM28 masterb master vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM29 mk1 masterb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM30 master ph mk1 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM31 master phb mk2 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM32 mk2 masterb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM33 selb sel vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x pfet, also the phase 0 mask
XM34 selb sel vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM35 sk1 selb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM36 sel phb sk1 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM37 sel ph sk2 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM38 sk2 selb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM39 lk1 latched vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM40 latchb ph lk1 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM41 latchb phb lk2 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM42 lk2 latched vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ESTIMATED WIRE LOADS
* estimates, no layout yet
C1 sel vssa 1f
C2 latched vssa 1f
C3 phb vssa 0.5f
.ends wale_picker_stage

* Static flop for the synchronizers, capturing on the rising edge of clk.
.subckt wale_picker_flop d q clk clkb vdda vssa

* MASTER, OPEN WHILE CLK LOW
XM1 d clkb ma vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, master transmission gate
XM2 d clk ma vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x pfet, master transmission gate
XM3 mb ma vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 4x, drives the slave quickly
XM4 mb ma vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ half the pfet
XM5 mp1 mb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, clocked keeper, no contention
XM6 ma clkb mp1 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, clocked keeper, no contention
XM7 ma clk mn1 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, clocked keeper, no contention
XM8 mn1 mb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, clocked keeper, no contention

* SLAVE, OPEN WHILE CLK HIGH
XM9 mb clk sa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x, settles within 0.3T at ss
XM10 mb clkb sa vdda sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 1.5x the nfet, settles within 0.3T at ss
XM11 q sa vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 4x, drives go within 0.3T at ss
XM12 q sa vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ half the pfet
XM13 sp1 q vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, clocked keeper, no contention
XM14 sa clk sp1 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, clocked keeper, no contention
XM15 sa clkb sn1 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, clocked keeper, no contention
XM16 sn1 q vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, clocked keeper, no contention

* ESTIMATED WIRE LOADS
* estimates, no layout yet
C1 q vssa 1f
.ends wale_picker_flop

* Glitch-free ten-phase picker with stretch sequencing and clock gate.
.subckt wale_picker ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 late_a late_b clk_pick stretch
+ detect_a detect_b stretch_en clk_en rst_n vdda vssa

* SELECT STAGES
* Stages 2 to 9 and 0 always advance a select that sits on the stage before them,
* so a turn runs on by itself. Only stage 1 asks for go, which starts a turn.
* Reset deselects stages 1 to 9, each on its own phase.
Xstage0 ph0 latched9 sel1 vdda force vdda sel0 selb0 latched0 phb0 vdda vssa wale_picker_stage $ forced by reset, no go
Xstage1 ph1 latched0 sel2 go vssa rst_n sel1 selb1 latched1 phb1 vdda vssa wale_picker_stage $ needs go, starts a turn
Xstage2 ph2 latched1 sel3 vdda vssa rst_n sel2 selb2 latched2 phb2 vdda vssa wale_picker_stage $ takes the select without go
Xstage3 ph3 latched2 sel4 vdda vssa rst_n sel3 selb3 latched3 phb3 vdda vssa wale_picker_stage $ takes the select without go
Xstage4 ph4 latched3 sel5 vdda vssa rst_n sel4 selb4 latched4 phb4 vdda vssa wale_picker_stage $ takes the select without go
Xstage5 ph5 latched4 sel6 vdda vssa rst_n sel5 selb5 latched5 phb5 vdda vssa wale_picker_stage $ takes the select without go
Xstage6 ph6 latched5 sel7 vdda vssa rst_n sel6 selb6 latched6 phb6 vdda vssa wale_picker_stage $ takes the select without go
Xstage7 ph7 latched6 sel8 vdda vssa rst_n sel7 selb7 latched7 phb7 vdda vssa wale_picker_stage $ takes the select without go
Xstage8 ph8 latched7 sel9 vdda vssa rst_n sel8 selb8 latched8 phb8 vdda vssa wale_picker_stage $ takes the select without go
Xstage9 ph9 latched8 sel0 vdda vssa rst_n sel9 selb9 latched9 phb9 vdda vssa wale_picker_stage $ takes the select without go

* SYNCHRONIZER CLOCKS
* Taken from ph0 by their own inverter, one stage ahead of the select stages'
* clock, and kept for the second request flop alone, so that flop settles early
* in the ph0 high half. The two enable flops are clocked from a second pair.
* ph7 carries the capture clock of the first request flop, and every other phase
* a dummy of the first inverter.
XM1 clock_n ph0 vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 4x, fan-out of 2.5
XM2 clock_n ph0 vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ half the pfet
XM3 clock clock_n vdda vdda sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ 6x, fan-out of 1.3
XM4 clock clock_n vssa vssa sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ half the pfet
XM5 gate_clock_n clock vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 4x, drives two flops
XM6 gate_clock_n clock vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ half the pfet
XM7 gate_clock gate_clock_n vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 4x, drives two flops
XM8 gate_clock gate_clock_n vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ half the pfet

* CAPTURE CLOCK, RISING EDGE OF PH7
* The sense amplifier's late output settles up to 0.52T after ph0 rises near the
* trip, so the first request flop takes it at 0.7T and hands it to the second
* flop 0.3T before ph0 rises. The first inverter stands in for ph7's dummy.
XM145 capture_n ph7 vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ as the ph0 clock inverter, equal phase loads
XM146 capture_n ph7 vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as the ph0 clock inverter, equal phase loads
XM147 capture capture_n vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 4x, fan-out of 1, one flop
XM148 capture capture_n vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ half the pfet

* RESET
* Stage 0 is forced only once the gate has closed, so a select still running on
* another phase never overlaps a phase 0 pulse.
XM9 enable enable_n2 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x pfet, logic only
XM10 enable enable_n2 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, logic only
XM11 fp1 rst_n vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x pfet, static reset logic
XM12 force enable fp1 vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x pfet, static reset logic
XM13 force rst_n vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static reset logic
XM14 force enable vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static reset logic

* LINE ENABLES
* detect_x, stretch_en and rst_n are static, so they are gated here and only
* the late inputs are left in the timed path.
* MINIMUM NFETS, 2X PFETS, STATIC LOGIC
XM15 enable_a_n detect_a vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM16 enable_a_n stretch_en vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM17 enable_a_n rst_n vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM155 enable_a_n detect_a ea1 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM156 ea1 stretch_en ea2 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM157 ea2 rst_n vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM158 enable_a enable_a_n vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM159 enable_a enable_a_n vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM18 enable_b_n detect_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM19 enable_b_n stretch_en vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM20 enable_b_n rst_n vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM160 enable_b_n detect_b eb1 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM161 eb1 stretch_en eb2 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM162 eb2 rst_n vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM163 enable_b enable_b_n vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM164 enable_b enable_b_n vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* REQUEST GATE
* (late_a and enable_a) or (late_b and enable_b), inverted. The late inputs sit
* next to the output because they arrive last.
XM149 request_n late_a ra1 vssa sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 3x, two in series, taken to 0.58T at ss
XM150 ra1 enable_a vssa vssa sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 3x, two in series, taken to 0.58T at ss
XM151 request_n late_b rb1 vssa sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 3x, two in series, taken to 0.58T at ss
XM152 rb1 enable_b vssa vssa sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 3x, two in series, taken to 0.58T at ss
XM153 ru1 late_a vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x pfet, the release is not timed
XM154 ru1 enable_a vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x pfet, the release is not timed
XM165 request_n late_b ru1 vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x pfet, the release is not timed
XM166 request_n enable_b ru1 vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x pfet, the release is not timed

* REQUEST SYNCHRONIZER, RISING EDGES OF PH7 THEN PH0
Xsync1 request_n request_n1 capture capture_n vdda vssa wale_picker_flop $ first request flop, ph7
Xsync2 request_n1 request_n2 clock clock_n vdda vssa wale_picker_flop $ second request flop, ph0

* ENABLE SYNCHRONIZER, RISING THEN FALLING EDGE OF PH0
* The second flop masks phase 0 only. A turn in progress finishes first and the
* gate then closes on phase 0, so entry and exit need no other retiming.
XM21 enable_n clk_en vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x pfet, logic only
XM22 enable_n rst_n vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x pfet, logic only
XM23 enable_n clk_en en1 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, logic only
XM24 en1 rst_n vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, logic only
Xgate1 enable_n enable_n1 gate_clock gate_clock_n vdda vssa wale_picker_flop $ first enable flop, rising edge
Xgate2 enable_n1 enable_n2 gate_clock_n gate_clock vdda vssa wale_picker_flop $ second enable flop, falling edge

* TURN START
* Both inputs move on the rising edge of ph0, so go is settled while ph1 is high.
XM25 gp1 request_n2 vdda vdda sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 1.5x, two in series to go
XM26 go enable_n1 gp1 vdda sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 1.5x, two in series to go
XM27 go request_n2 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, parallel pull-down
XM28 go enable_n1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, parallel pull-down

* STRETCH FLAG AND PHASE 0 MASK
* Phase 0 is released by sel1 directly, and only held off by the stage 0 select
* complement, because waiting for sel0 to clear used up the 0.4T between ph1
* falling and ph0 rising at ss.
XM29 stretch sel0 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x pfet, drives the port
XM30 stretch sel0 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum nfet, drives the port
XM31 mp1 selb0 vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 2x, three in series
XM32 mp2 sel1 mp1 vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 2x, three in series
XM33 pick0 enable_n2 mp2 vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 2x, three in series
XM34 pick0 selb0 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, parallel pull-down
XM35 pick0 sel1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x, fast release of phase 0
XM36 pick0 enable_n2 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, parallel pull-down

* PHASE LOAD DUMMIES, AS THE CLOCK INVERTER ON PH0
* ph7 has the capture clock inverter in place of its dummy.
XMD1p dummy1 ph1 vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMD1n dummy1 ph1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMD2p dummy2 ph2 vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMD2n dummy2 ph2 vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMD3p dummy3 ph3 vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMD3n dummy3 ph3 vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMD4p dummy4 ph4 vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMD4n dummy4 ph4 vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMD5p dummy5 ph5 vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMD5n dummy5 ph5 vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMD6p dummy6 ph6 vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMD6n dummy6 ph6 vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMD8p dummy8 ph8 vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMD8n dummy8 ph8 vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMD9p dummy9 ph9 vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMD9n dummy9 ph9 vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* PHASE GATES
* The phase drives the transistor next to the output and the select sits below it,
* so every phase sees the same path.
XM37 gate0 ph0 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same load on every phase
XM38 gate0 pick0 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches the phase pfet
XM39 gate0 ph0 g0 vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ doubled for the two-high stack
XM40 g0 pick0 vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ doubled for the two-high stack
XM41 gate1 ph1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same load on every phase
XM42 gate1 sel1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches the phase pfet
XM43 gate1 ph1 g1 vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ doubled for the two-high stack
XM44 g1 sel1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ doubled for the two-high stack
XM45 gate2 ph2 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same load on every phase
XM46 gate2 sel2 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches the phase pfet
XM47 gate2 ph2 g2 vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ doubled for the two-high stack
XM48 g2 sel2 vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ doubled for the two-high stack
XM49 gate3 ph3 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same load on every phase
XM50 gate3 sel3 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches the phase pfet
XM51 gate3 ph3 g3 vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ doubled for the two-high stack
XM52 g3 sel3 vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ doubled for the two-high stack
XM53 gate4 ph4 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same load on every phase
XM54 gate4 sel4 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches the phase pfet
XM55 gate4 ph4 g4 vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ doubled for the two-high stack
XM56 g4 sel4 vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ doubled for the two-high stack
XM57 gate5 ph5 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same load on every phase
XM58 gate5 sel5 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches the phase pfet
XM59 gate5 ph5 g5 vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ doubled for the two-high stack
XM60 g5 sel5 vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ doubled for the two-high stack
XM61 gate6 ph6 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same load on every phase
XM62 gate6 sel6 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches the phase pfet
XM63 gate6 ph6 g6 vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ doubled for the two-high stack
XM64 g6 sel6 vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ doubled for the two-high stack
XM65 gate7 ph7 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same load on every phase
XM66 gate7 sel7 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches the phase pfet
XM67 gate7 ph7 g7 vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ doubled for the two-high stack
XM68 g7 sel7 vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ doubled for the two-high stack
XM69 gate8 ph8 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same load on every phase
XM70 gate8 sel8 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches the phase pfet
XM71 gate8 ph8 g8 vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ doubled for the two-high stack
XM72 g8 sel8 vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ doubled for the two-high stack
XM73 gate9 ph9 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same load on every phase
XM74 gate9 sel9 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches the phase pfet
XM75 gate9 ph9 g9 vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ doubled for the two-high stack
XM76 g9 sel9 vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ doubled for the two-high stack

* COMBINER TREE
* Every gate below has two series stacks with the inputs swapped, and the odd
* branch is padded with tied inputs, so each phase meets the same stack positions
* and loads on its way out. The stretch step then does not depend on the phase.
XM77 pair01 gate0 vdda vdda sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sized for the duty cycle
XM78 pair01 gate1 vdda vdda sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sized for the duty cycle
XM79 pair01 gate0 t01a vssa sky130_fd_pr__nfet_01v8 w=0.45 l=0.15 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 $ half width, two swapped stacks
XM80 t01a gate1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.45 l=0.15 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 $ half width, two swapped stacks
XM81 pair01 gate1 t01b vssa sky130_fd_pr__nfet_01v8 w=0.45 l=0.15 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 $ half width, two swapped stacks
XM82 t01b gate0 vssa vssa sky130_fd_pr__nfet_01v8 w=0.45 l=0.15 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 $ half width, two swapped stacks
XM83 pair23 gate2 vdda vdda sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sized for the duty cycle
XM84 pair23 gate3 vdda vdda sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sized for the duty cycle
XM85 pair23 gate2 t23a vssa sky130_fd_pr__nfet_01v8 w=0.45 l=0.15 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 $ half width, two swapped stacks
XM86 t23a gate3 vssa vssa sky130_fd_pr__nfet_01v8 w=0.45 l=0.15 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 $ half width, two swapped stacks
XM87 pair23 gate3 t23b vssa sky130_fd_pr__nfet_01v8 w=0.45 l=0.15 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 $ half width, two swapped stacks
XM88 t23b gate2 vssa vssa sky130_fd_pr__nfet_01v8 w=0.45 l=0.15 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 $ half width, two swapped stacks
XM89 pair45 gate4 vdda vdda sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sized for the duty cycle
XM90 pair45 gate5 vdda vdda sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sized for the duty cycle
XM91 pair45 gate4 t45a vssa sky130_fd_pr__nfet_01v8 w=0.45 l=0.15 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 $ half width, two swapped stacks
XM92 t45a gate5 vssa vssa sky130_fd_pr__nfet_01v8 w=0.45 l=0.15 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 $ half width, two swapped stacks
XM93 pair45 gate5 t45b vssa sky130_fd_pr__nfet_01v8 w=0.45 l=0.15 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 $ half width, two swapped stacks
XM94 t45b gate4 vssa vssa sky130_fd_pr__nfet_01v8 w=0.45 l=0.15 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 $ half width, two swapped stacks
XM95 pair67 gate6 vdda vdda sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sized for the duty cycle
XM96 pair67 gate7 vdda vdda sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sized for the duty cycle
XM97 pair67 gate6 t67a vssa sky130_fd_pr__nfet_01v8 w=0.45 l=0.15 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 $ half width, two swapped stacks
XM98 t67a gate7 vssa vssa sky130_fd_pr__nfet_01v8 w=0.45 l=0.15 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 $ half width, two swapped stacks
XM99 pair67 gate7 t67b vssa sky130_fd_pr__nfet_01v8 w=0.45 l=0.15 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 $ half width, two swapped stacks
XM100 t67b gate6 vssa vssa sky130_fd_pr__nfet_01v8 w=0.45 l=0.15 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 $ half width, two swapped stacks
XM101 pair89 gate8 vdda vdda sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sized for the duty cycle
XM102 pair89 gate9 vdda vdda sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sized for the duty cycle
XM103 pair89 gate8 t89a vssa sky130_fd_pr__nfet_01v8 w=0.45 l=0.15 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 $ half width, two swapped stacks
XM104 t89a gate9 vssa vssa sky130_fd_pr__nfet_01v8 w=0.45 l=0.15 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 $ half width, two swapped stacks
XM105 pair89 gate9 t89b vssa sky130_fd_pr__nfet_01v8 w=0.45 l=0.15 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 $ half width, two swapped stacks
XM106 t89b gate8 vssa vssa sky130_fd_pr__nfet_01v8 w=0.45 l=0.15 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 $ half width, two swapped stacks

XM107 u03a pair01 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x pfet, swapped stacks
XM108 quad03 pair23 u03a vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x pfet, swapped stacks
XM109 u03b pair23 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x pfet, swapped stacks
XM110 quad03 pair01 u03b vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x pfet, swapped stacks
XM111 quad03 pair01 vssa vssa sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ parallel pull-down of the NOR
XM112 quad03 pair23 vssa vssa sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ parallel pull-down of the NOR
XM113 u47a pair45 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x pfet, swapped stacks
XM114 quad47 pair67 u47a vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x pfet, swapped stacks
XM115 u47b pair67 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x pfet, swapped stacks
XM116 quad47 pair45 u47b vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x pfet, swapped stacks
XM117 quad47 pair45 vssa vssa sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ parallel pull-down of the NOR
XM118 quad47 pair67 vssa vssa sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ parallel pull-down of the NOR
XM119 u89a pair89 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x pfet, swapped stacks
XM120 quad89 vssa u89a vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ tied on, pads the odd branch
XM121 u89b vssa vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ tied on, pads the odd branch
XM122 quad89 pair89 u89b vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x pfet, swapped stacks
XM123 quad89 pair89 vssa vssa sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ parallel pull-down of the NOR
XM124 quad89 vssa vssa vssa sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ tied off, matches the load

XM125 half07 quad03 vdda vdda sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sized for the duty cycle
XM126 half07 quad47 vdda vdda sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sized for the duty cycle
XM127 half07 quad03 t07a vssa sky130_fd_pr__nfet_01v8 w=0.45 l=0.15 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 $ half width, two swapped stacks
XM128 t07a quad47 vssa vssa sky130_fd_pr__nfet_01v8 w=0.45 l=0.15 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 $ half width, two swapped stacks
XM129 half07 quad47 t07b vssa sky130_fd_pr__nfet_01v8 w=0.45 l=0.15 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 $ half width, two swapped stacks
XM130 t07b quad03 vssa vssa sky130_fd_pr__nfet_01v8 w=0.45 l=0.15 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 $ half width, two swapped stacks
XM131 half89 quad89 vdda vdda sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sized for the duty cycle
XM132 half89 vdda vdda vdda sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tied off, matches the load
XM133 half89 quad89 h89a vssa sky130_fd_pr__nfet_01v8 w=0.45 l=0.15 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 $ half width, two swapped stacks
XM134 h89a vdda vssa vssa sky130_fd_pr__nfet_01v8 w=0.45 l=0.15 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 $ tied on, pads the odd branch
XM135 half89 vdda h89b vssa sky130_fd_pr__nfet_01v8 w=0.45 l=0.15 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 $ tied on, pads the odd branch
XM136 h89b quad89 vssa vssa sky130_fd_pr__nfet_01v8 w=0.45 l=0.15 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 $ half width, two swapped stacks

XM137 u09a half07 vdda vdda sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 1.5x, two in series
XM138 pick_n half89 u09a vdda sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 1.5x, two in series
XM139 u09b half89 vdda vdda sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 1.5x, two in series
XM140 pick_n half07 u09b vdda sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 1.5x, two in series
XM141 pick_n half07 vssa vssa sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ widened for the duty cycle
XM142 pick_n half89 vssa vssa sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ widened for the duty cycle

* OUTPUT
XM143 clk_pick pick_n vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 fF wire to the output buffer
XM144 clk_pick pick_n vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half the pfet, equal edges

* ESTIMATED WIRE LOADS
* estimates, no layout yet
C1 go vssa 1f
C2 stretch vssa 2f
C3 pick0 vssa 1f
C4 rst_n vssa 4f
C18 force vssa 1f
C5 clock_n vssa 2f
C6 clock vssa 2f
C19 gate_clock_n vssa 2f
C20 gate_clock vssa 2f
C21 capture_n vssa 2f
C22 capture vssa 2f
C23 request_n vssa 1f
C7 pair01 vssa 1f
C8 pair23 vssa 1f
C9 pair45 vssa 1f
C10 pair67 vssa 1f
C11 pair89 vssa 1f
C12 quad03 vssa 1f
C13 quad47 vssa 1f
C14 quad89 vssa 1f
C15 half07 vssa 1f
C16 half89 vssa 1f
C17 pick_n vssa 1f
.ends wale_picker
