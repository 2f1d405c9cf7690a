# One cycle of extra latency at ss

At ss_1v71_125c, benches/picker.sp gives a worst latency of 3.04 output cycles from stretch_req to the first stretched period, against 1.68 at tt and 1.61 at ff_1v89_m40c. The specification's latency row allows 4 cycles for the whole path, of which the plan gives the synchronizer and the picker one cycle each, so the picker alone uses about one cycle more than its share at ss.

In an 80 ns run at ss, the second synchronizer flop switched 450 ps after ph0 rose, and go rose 200 ps before ph1 fell. Stage 1 did not take the select at that edge, so the turn began one cycle later. Most of the 450 ps is in the ph0 clock buffers (0.84/0.42 um and 1.26/0.65 um), which drive the clock pins of all four synchronizer flops and give slow edges at ss.

Widening the NMOS of the stage masters to 0.65 um and the go pull-up to 1.26 um did not change the figure.

The synchronizer clocks no longer come through stage 0. We made these changes:

- An inverter of its own on ph0 (1.68/0.84 um) and a second one (2.52/1.26 um) clock the second request flop alone, one inverter after ph0 for its slave pfet. The other three flops run from a later pair of inverters, since none of them is in a hurry.
- The transmission gates, master inverter and output inverter of the synchronizer flop are twice as wide.
- Every other phase carries a dummy of the new inverter on ph0 (see picker-phase-loads.md).

In a 40 ns deck at ss_1v71_125c with phases from kit inverters, the second flop now settles to within 10% of the rail 225 to 241 ps after ph0 rises, and go rises 490 ps before ph1 falls. In the picker bench on the ring the settle time at 800 MHz is 291 ps (0.23T) at ss_1v71_125c and 226 ps at tt, against 427 ps at tt before the change. Each stretch in the bench now starts in the first cycle that the synchronizer allows.
