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

The loop bench then took 61.5, 63.6 and 68.5 CPU minutes at tt, ss_1v71_125c and ff_1v89_m40c (build/loop3 and build/loop3_ff), still above the 58 that CI allowed it.

## Second cut

Three runs of the loop bench at tt on the top with one line pair, one at a time beside the other benches of the machine (load average 4 to 8 on 8 cores). The second took 50 steps a ring cycle throughout and a lead of one cycle. The third kept 75 steps and the lead of two, and took the other cuts: the settling run stops at 2.2 us (the row's 2 us and its final cycles), and the model takes the band curves from the bench's own vco run in place of its own ring runs.

| CPU minutes | build/loop_tt_before | build/loop_tt_after, 50 steps | build/loop_tt_hold |
| --- | --- | --- | --- |
| vco bench | 0.89 | 0.69 | 1.05 |
| ring warm-up | 1.18 | 0.81 | 1.57 |
| open loop | 3.13 | 2.93 | 4.06 |
| settling | 4.14 | 3.21 | 4.22 |
| sign | 13.3 | 8.8 | 14.4 |
| quiet | 11.6 | 7.1 | 12.2 |
| model fit | 1.82 | 0.97 | 1.18 |
| whole bench | 36.1 | 24.6 | 38.8 |

The same stages moved by up to 30% from run to run with the load, so the table compares within a run better than across runs.

At 50 steps the sign run held its figures (no wrong-way cycle, 6 of each sign, step_error_pct 11.8 against 11.6), but the quiet run's clk_tile periods scattered by 2 to 4 ps from one period to the next against 0.5 ps at 75 steps. The period deviation rose from 6.15 to 11.2 ps, and with the alternate-cycle pattern taken out from 1.4 to 6.6 ps. A crossing taken from a cubic through the samples gave the same figures, so the scatter is in the simulated edges, and the bench stays at 75 steps.

On the top with two self-locked lines, ph0 buffers inside each line and the new picker ports, the same bench took 41.9 CPU minutes at tt (build/loop_tt_merged, load average near 8), of which the sign and quiet runs took 15.7 and 13.9.
