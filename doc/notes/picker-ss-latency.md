# One cycle of extra latency at ss

At ss_1v71_125c, benches/picker.sp gives a worst latency of 3.04 output cycles from stretch_req to the first stretched period, against 1.68 at tt and 1.61 at ff_1v89_m40c. The specification's latency row allows 4 cycles for the whole path, of which the plan gives the synchronizer and the picker one cycle each, so the picker alone uses about one cycle more than its share at ss.

In an 80 ns run at ss, the second synchronizer flop switched 450 ps after ph0 rose, and go rose 200 ps before ph1 fell. Stage 1 did not take the select at that edge, so the turn began one cycle later. Most of the 450 ps is in the ph0 clock buffers (0.84/0.42 um and 1.26/0.65 um), which drive the clock pins of all four synchronizer flops and give slow edges at ss.

Widening the NMOS of the stage masters to 0.65 um and the go pull-up to 1.26 um did not change the figure. The next step is to drive the flop clocks from larger buffers, or to take go from a flop whose clock edge comes earlier than the rising edge of ph0, and to rerun the three corners. This is not done.
