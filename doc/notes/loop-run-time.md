# Loop bench run time

## Seen

The whole transistor deck runs at about 3.4 s of CPU a nanosecond at 50 steps a ring cycle and 13.5 s at 200, after about 90 s of netlist expansion. The plan's 1.5 us run is therefore close to three hours a corner, against the 25 minutes it was counted at. Even the specification's two-run fallback took 83.3, 86.1 and 94.5 CPU minutes at tt, ss_1v71_125c and ff_1v89_m40c (build/loop2).

## Cause

- The deck holds about 1,550 MOSFETs, and a Newton iteration costs about 11 ms in the kit's BSIM4 models.
- The XSPICE bridges of the co-simulated lock detector make ngspice lower trtol to 1, which doubled the rejected time points.
- Each run paid 75 of its first 87 s for the operating point, where dynamic gmin stepping took 929 iterations.
- Each run also carried cycles that were never judged.

## Fix

- `.options xtrtol=7` and KLU in the runs of the whole deck.
- The closed runs are seeded by `.nodeset` from the open-loop run's first solution, which brought a short run from 969 iterations to 50.
- Earlier releases and stops cut the unjudged cycles, and the whole deck runs at 75 steps a ring cycle.

## Result

The bench then took 61.5, 63.6 and 68.5 CPU minutes at the three corners (build/loop3 and build/loop3_ff). On the top with the two self-locked lines it takes 41.9 CPU minutes at tt (build/loop_tt_merged), still above its budget of 40.

A run at 50 steps a ring cycle took 24.6 minutes (build/loop_tt_after), but the quiet run's clk_tile periods scattered by 2 to 4 ps and the period deviation rose from 6.15 to 11.2 ps, so the bench stays at 75 steps.
