# Sign check of the in-lock transistor run

## Seen

The sign check subtracted the settling run's mean phase error as the static offset without checking that the settling run had locked. With the pump's down source dead, the settling run never locks and its offset is about -6 ns, yet the in-lock run printed 0 sign errors. Every judged cycle had feedback late, so the down path was hardly judged, and cycles_checked printed 10 where 5 cycles had been judged.

## Cause

- The offset came from a different run (behavioural ring and divider) with no test that its phase error had settled.
- The in-lock run started 200 ps late and only decayed, so it judged one sign of error.
- A cycle's charge was taken between two reference edges, so a down pulse that starts on an early feedback edge fell into the cycle before.

## Fix

- The sign run of the whole transistor deck starts with the reference 200 ps late, which needs down corrections, and steps the reference by -400 ps at cycle 6, which needs up corrections. It judges count and sign over twelve reference cycles and prints the cycles judged of each sign. With fewer than five of either, the check fails and no sign_errors figure is printed.
- The offset is the mean phase error of the quiet run of the same deck at the same step, which must stay within 50 ps of it over its eight measured cycles. Otherwise sign_errors and step_error_pct are not printed, so lock_sign and model_agreement fail, while the quiet run's own figures (spur, period deviation, power, count) still reach their rows.
- A cycle's charge runs from halfway after the previous reference edge to halfway before the next.
- Known-answer tests on synthetic edges of a pump loop give 0 wrong-way cycles for a healthy pump, 6 for a dead down source, at least 5 for a dead up source and 12 for swapped sources, with six cycles judged of each sign.

## Still open

The tt run of the repaired bench (loop bench, whole transistor deck, both runs at 100 steps a cycle) does not pass its own checks yet:

| Check | Found | Needed |
| --- | --- | --- |
| Sign run, cycles judged down | 3 | 5 |
| Sign run, cycles judged up | 5 | 5 |
| Sign run, wrong-way cycles | 0 | 0 |
| Quiet run, spread of the phase error about its mean | 54.1 ps | 50 ps |

The sign run started at -201 ps and the loop took the error to -93, -29 and +1 ps in the next three cycles, so only three cycles judge the down path. After the -400 ps step the errors ran 411, 315, 216, 135, 71 and 22 ps. In the quiet run the phase error rose from -2 to 65 ps in the first two cycles, while the ring was still speeding up after its start, and then fell steadily to -41 ps through the eight measured cycles, so the offset is not shown locked. Either more cycles on the down side (a second step back, or a later step) or a start that has the ring's slow start behind it is needed, and both cost run time that the 30-minute limit of one run leaves little room for.
