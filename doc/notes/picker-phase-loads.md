# Extra load on ph0

The first run of the picker bench at tt (wale_bias, wale_vco, wale_picker and wale_outbuf, with ph0 also carrying its wale_top fan-out) gave a stretch error of 1.01 points at 800 MHz and 0.41 points at 400 MHz. In every turn the step from phase 0 to phase 1 was 1.090 of nominal and the step from phase 9 back to phase 0 was 1.109, so phase 0 rose about 12 ps late.

In wale_top, ph0 also clocks the divider, both delay lines and both sense amplifiers, through one inverter each (7 um of gates in all), and carries 20 fF of route to them. The long-channel gate loads on ph1 to ph9 in wale_vco stood for part of the gates but had no Miller charge, and nothing stood for the route.

We changed the loads so that every phase sees the same gates and route:

- In wale_vco, ph1 to ph9 each drive one inverter of the same total width as the ph0 clock inputs (4.62/2.31 um) and 20 fF of dummy route.
- In wale_picker, the synchronizer clock inverter on ph0 has a dummy of the same size on each of the other nine phases.

The loads match only while wale_top keeps its ph0 fan-out as it is (one 1.26/0.63 um inverter in the divider, one 0.84/0.42 um inverter in each delay line and sense amplifier, and the 20 fF route). A change there needs the same change in the dummies.

With these loads the same bench gave 0.39 points at 800 MHz and 0.43 points at 400 MHz at tt. The steps out of phase 0 are now 1.103 to 1.104 at both frequencies. Phase 0 still leads the other nine by 0.004 to 0.005 of the period at both frequencies, a fixed share of the period rather than a fixed time, which points at the ring's own phase spacing rather than at loading.
