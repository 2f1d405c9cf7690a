# Detector line past 2T at a 30% droop

The sense amplifier compares the line output with the launch state, which reads a delay correctly from 0 to 2T. A 30% droop must still read late.

- Seen: in the detector bench at ss_1v71_125c with tclk 1.25 ns (nominal models), the 30% droop was read late on one of the two launches and early on the other, so the bench prints droop30_late = 0. The lines were at len 0 and fine 162, locked with threshold code 4.
- Seen next: in a single-line calibration deck at the same corner and codes (a scratch deck, not a project bench), the delay from ph0 to dl_out is 1.44 ns (rising launch) and 1.41 ns (falling launch) at 1.71 V and 2.90 ns and 2.60 ns at 1.197 V. Both are past 2T = 2.5 ns.
- Cause: the lvt stages at l=0.35 and the varactor loads slow by a factor of 1.9 to 2.0 over a 30% droop at ss and 125 C, while a lock at T leaves only a factor of 2 less the sense amplifier's own timing.

- Fix: each line is launched from ph0 divided by four, and late is taken from either reading of a launch, so a delay from T to 4T reads late (LM4). The two lines launch one ph0 cycle apart, which keeps the wait for a launch at 0 to 1 cycle (CH7).

The detector bench runs the 30% droop at ss_1v71_125c with both periods, and its figure comes from the runs of this change.
