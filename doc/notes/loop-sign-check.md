# Sign check of the in-lock transistor run

## Seen

With the pump's down source dead, the in-lock run printed 0 sign errors. The settling run never locked and its offset was about -6 ns, every judged cycle had feedback late, and cycles_checked printed 10 where 5 had been judged.

## Cause

- The offset came from another run (behavioural ring and divider) with no test that it had settled.
- The run started 200 ps late and only decayed, so it judged one sign of error.
- A cycle's charge was taken between two reference edges, so a down pulse starting on an early feedback edge fell into the cycle before.

## Fix

- The offset is the mean phase error of the quiet run of the same deck, which must stay within 50 ps of it over its eight measured cycles. Otherwise sign_errors and step_error_pct are withheld, so lock_sign and model_agreement fail.
- The run needs at least five judged cycles of each sign, and prints how many it judged.
- A cycle's charge runs from halfway after the previous reference edge to halfway before the next.

## Result

Known-answer tests on synthetic edges give 0 wrong-way cycles for a healthy pump, 6 for a dead down source, at least 5 for a dead up source and 12 for swapped sources. The loop bench then judged cycles of both signs with no wrong-way cycle at three corners (see the note on the sign run's reference steps).
