# DLL length hop

## Seen

In the logic bench at tt (build/stale3/logic2, line fit of commit d0a6ff1) the supply_step case asserted stretch after vtile stepped back up from 1.71 to 1.80 V at N = 16. The step down walked the fine code at the stored len 2 to 16, where the DLL hopped to len 1 at fine 151, and the step back up took it to 240 and a hop to len 2 at fine 104. Both lines then read late at once, and stretch was asserted 37 us after the step. With the final fit (build/stale3/logic4) ratio_writes_and_droop failed the same way, since the write of 11 carried a hop and loaded len 2 at fine 137, about 25% short of one period, and a 3.5% droop gave no stretch.

## Cause

The DLL hopped by a fixed number of fine codes, the calibration's step for the ratio. A fine code adds a fixed share of the delay at code 0, so a tap holds more codes at the top of the fine range than at the bottom. In the model at tt, len 1 at fine 240 matches len 2 at fine 49, and len 2 at fine 15 matches len 1 at fine 204. The hop up overshot by 55 codes (about 8% of the period) and the hop down fell 53 codes short. The ratio-write carry used the same step.

## Fix

A hop keeps the delay. The delay at length L and code f goes as (617 + f) times tap(L), so the DLL moves to (617 + f) x tap(from) / tap(to) - 617 at the next length. Calibration measures the tap ratio of each neighbouring pair where a ratio finds both flips, and an unmeasured pair takes its nearest measured neighbour, or 1.23. The carry at a ratio write uses the same ratios. The constant 617 comes from the line fit at tt and is not measured by the logic.

## Result

In the logic bench at tt (build/hop3/logic1) all eleven cases passed in 13.7 CPU minutes. supply_step hopped down from len 2 at fine 15 to len 1 at fine 189 and back from len 1 at 240 to len 2 at 55, so the hop down falls 15 codes short and the hop up overshoots by 6. The logic grew to 9,399 cells with 978 flops, against 7,790 and 801 before.
