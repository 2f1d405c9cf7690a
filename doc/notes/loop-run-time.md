# Loop bench run time

## Seen

The whole transistor deck runs at about 3.4 s of CPU a nanosecond at 50 steps a ring cycle and 13.5 s at 200, after about 90 s of netlist expansion. The plan's 1.5 us run is therefore close to three hours a corner, against the 25 minutes it was counted at. With the two-run fallback in place, the bench still took 83.3, 86.1 and 94.5 CPU minutes at tt, ss_1v71_125c and ff_1v89_m40c (build/loop2), with the sign and quiet runs at 27 to 29 minutes each.

## Cause

- The deck holds about 1,550 MOSFETs, and a Newton iteration costs about 11 ms in the kit's BSIM4 models.
- The XSPICE bridges of the co-simulated lock detector make ngspice lower trtol to 1, which doubled the rejected time points.
- Every run of the whole deck paid 75 of its first 87 s for the operating point, where dynamic gmin stepping took 929 iterations.
- Each run also carried cycles that were never judged, such as a release of the divider at 25 ns.

## Fix

- `.options xtrtol=7` and KLU in the runs of the whole deck.
- The closed runs are seeded by `.nodeset` from the open-loop run's first solution, which brought a short run from 969 iterations to 50.
- The divider and pump are released at 5 ns, the open-loop run stops 45 ns after the release, the quiet run leads its eight measured cycles by two, and the whole deck runs at 75 steps a ring cycle.

## Result

The loop bench then took 61.5, 63.6 and 68.5 CPU minutes at tt, ss_1v71_125c and ff_1v89_m40c (build/loop3 and build/loop3_ff), still above the 58 that CI allowed it. The cut to 40 CPU minutes a corner (LM16, CH10) is part of this change, and its figures come from the loop bench runs of this change.
