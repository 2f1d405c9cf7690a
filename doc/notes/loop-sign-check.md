# Sign check of the in-lock transistor run

## Seen

The sign check subtracted the settling run's mean phase error as the static offset without checking that the settling run had locked. With the pump's down source dead, the settling run never locks and its offset is about -6 ns, yet the in-lock run printed 0 sign errors. Every judged cycle had feedback late, so the down path was hardly judged, and cycles_checked printed 10 where 5 cycles had been judged.

## Cause

- The offset came from a different run (behavioural ring and divider) with no test that its phase error had settled.
- The in-lock run started 200 ps late and only decayed, so it judged one sign of error.
- A cycle's charge was taken between two reference edges, so a down pulse that starts on an early feedback edge fell into the cycle before.

## Fix

- The sign run of the whole transistor deck starts with the reference 300 ps late, which needs down corrections, and then steps the reference by -400, +400 and -400 ps at cycles 3, 6 and 9. It judges count and sign over twelve reference cycles and prints the cycles judged of each sign. With fewer than five of either, the check fails and no sign_errors figure is printed.
- The offset is the mean phase error of the quiet run of the same deck at the same step, which must stay within 50 ps of it over its eight measured cycles. Otherwise sign_errors and step_error_pct are not printed, so lock_sign and model_agreement fail, while the quiet run's own figures (spur, period deviation, power, count) still reach their rows.
- A cycle's charge runs from halfway after the previous reference edge to halfway before the next.
- Known-answer tests on synthetic edges of a pump loop give 0 wrong-way cycles for a healthy pump, 6 for a dead down source, at least 5 for a dead up source and 12 for swapped sources, with six cycles judged of each sign.

## One step was not enough

The first repaired bench started 200 ps late and stepped the reference by -400 ps at cycle 6. In the clean-clone signoff run it judged 5, 6 and 6 cycles up but only 3 down at tt, ss_1v71_125c and ff_1v89_m40c, with no wrong-way cycle. The loop removes half the error or more each cycle (at tt the start error went -202, -93, -30 and 0 ps), so one step gives three or four judged cycles. Its quiet run did not hold its offset either, which is described in the note on the ring speed-up from the floating band plates.

The reference now steps back and forth every three cycles, so each sign gets two runs of three cycles. A test puts the bench's own stimulus through a loop that removes 30, 50 or 70% of the error each cycle and needs at least five judged cycles of each sign, and every early cycle wrong when the down source is dead. step_error_pct is taken over all twelve cycles, with the same start and the same three steps given to the model.

## Results

Loop bench, whole transistor deck, sign and quiet runs at 100 steps a ring cycle, `signoff sim signoff/wale.toml loop --corner C`:

| Figure | tt | ss_1v71_125c | ff_1v89_m40c |
| --- | --- | --- | --- |
| Cycles judged up | 6 | 6 | 6 |
| Cycles judged down | 6 | 6 | 6 |
| Wrong-way cycles (sign_errors) | 0 | 0 | 0 |
| Count errors in 20 cycles | 0 | 0 | 0 |
| Quiet-run offset | 38.8 ps | 46.7 ps | 32.6 ps |
| Spread of the quiet run about its offset | 12.5 ps | 16.1 ps | 6.4 ps |
| step_error_pct | 12.3% | 12.5% | 8.3% |
| Sign run CPU | 28.7 min | 25.8 min | 28.6 min |
| Quiet run CPU | 27.2 min | 24.5 min | 26.9 min |

The ss and ff runs ran side by side, four ngspice processes in all, so their CPU minutes are high by an unknown share.

At tt the sign run's errors about the offset were -345, -218, -130, 325, 268, 200, -258, -210, -151, 298, 241 and 173 ps, and the model's -345, -259, -179, 283, 228, 169, -278, -214, -148, 304, 242 and 178 ps. The largest difference is 49 ps in cycle 2, where the model removes less of the start error than the transistors do. At every corner the largest difference lies in cycles 1 to 3 (48 ps at ss, 33 ps at ff), and from cycle 6 on the two agree within 31 ps.
