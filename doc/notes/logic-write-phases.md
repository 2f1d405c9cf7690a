# Write pairs at one feedback phase

## Seen

In the clean-clone signoff run the logic bench's consecutive_writes case placed its eight pairs of ratio writes at fb_clk phases 0.01, 0.01 and 0.87 to 0.95, and failed its own coverage check. The handshake was never exercised with a write in the middle of the fb_clk period.

## Cause

The case delayed each pair by whole reference cycles after a write of 16 from lock at N = 11, expecting fb_clk to run at 0.69 of the reference rate and slide against the writes. The band travels with n on the same fb_clk edge, so the ring moves at once to a band near 800 MHz, fb_clk stays within a few percent of the reference rate, and its phase hardly moves from one reference cycle to the next.

## Fix

The case now lengthens the reference period just ahead of each pair, so that the edge that takes the first write falls at k/8 of the fb_clk period (k = 0 to 7). The lengthening is found on copies of the model, stepped with the codes of that moment, in three trials that each correct the last by its phase error. The checks on the divider's final n, the stored band and pump code and the return of lock are unchanged, and the coverage check asks for at least five distinct phases with no gap wider than a quarter of the period.

In the logic bench at tt the pairs landed at phases 0.00, 0.12, 0.25, 0.37, 0.50, 0.62, 0.75 and 0.87, and the case passed.
