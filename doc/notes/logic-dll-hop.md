# DLL length hop

## Seen

In the logic bench at tt (build/stale3/logic2, line fit of commit d0a6ff1) the supply_step case asserted stretch after vtile stepped back up from 1.71 to 1.80 V at N = 16. Calibration had stored len 2, and the 5% step down had walked the fine code to 16, where the DLL hopped to len 1 at fine 151. After the step back up the code walked to 240 and the DLL hopped to len 2 at fine 104. Both lines then read late at once, and the detect line asserted stretch 37 us after the step, while the DLL walked back down one code every 32 cycles.

With the fit of commit 8e9f2d7 (build/stale3/logic1) the lock at N = 16 sat at len 2, fine 74, and the step down took the code to 21, five codes short of the hop point. The fit of commit d0a6ff1 reads each edge against its own decision time, which moved that lock to fine 55, so the same step reached fine 16 and hopped.

A repeat with the final fit (build/stale3/logic4, commit ca6d4f0, decision times 3.7 ps longer on the rising edge) reached no hop in supply_step, but failed ratio_writes_and_droop. N = 16 ran at len 1, fine 98 when the case began, and the write of 11 then loaded len 2 at fine 137, about 25% short of one period, where the fit puts the flip at len 3 near fine 180. A 3.5% droop during the DLL's walk back up gave no stretch. We did not read which length calibration stored for N = 16 in that run, so the carried hop below is our reading of the codes and was not traced through the logic.

## Cause

The DLL hops by the calibration's step of the ratio, a fixed number of fine codes.

- At N = 16 the flip at len 1 lay beyond fine 255, so calibration stored its nominal step of 136 codes. Len 2 is 26% longer than len 1 at tt, which is 167 codes of len 1 at fine 0.
- A fine code adds a fixed share of the delay at code 0, so a tap holds more codes at the top of the fine range than at the bottom. In the model at tt, len 1 at fine 240 matches len 2 at fine 49, and len 2 at fine 15 matches len 1 at fine 204.
- The hop up therefore overshot by 55 codes (about 100 ps, 8% of the period), and the hop down fell 53 codes short.
- The ratio write carries a hop of the ratio being left with the same step, so a wrong step there moves the new ratio's codes as well.

## Fix

The hop keeps the delay. A line at length L and code f has a delay in proportion to (617 + f) times tap(L), so the DLL now moves to (617 + f) x tap(from) / tap(to) - 617 at the next length.

- Calibration measures the tap ratio of a neighbouring pair wherever a ratio finds both flips, as (617 + f_lower) / (617 + f_upper). A shift-and-subtract divider forms the ratio and its inverse in 2^12 units during the trim search, so the hop and the carry use a multiply and no division.
- A pair that no ratio measured takes the nearest measured pair below it, or above it at the bottom of the range. Where no pair was measured, the taps are taken as 1.23 apart.
- The DLL's hop up multiplies by the inverse of the pair above, and the hop down by the ratio of the pair below.
- The carry at a ratio write first takes a live code one length away from the stored one back to the stored length through the same ratio, and a target beyond the hop points at the new ratio moves one length the same way. A drift of two lengths or more is not carried.
- The calibration step table is gone.

The 617 is still a constant of the line fit at tt. The logic does not measure it. It could be found from two ratios stored at one length, since their flips and periods give it, but that was not built.

The directed Icarus test has a line whose code 0 is 588 codes with taps 1.23 apart. Calibration measured the pairs there as 4997 to 5000 in 2^12 units (1.220), and the hops landed at fine 154 (expected 154) and back at 85 (expected 85), each with stretch masked for two cycles.

## Results

The directed Icarus test, the lock tests and the Yosys mapping pass. The logic maps to 9399 cells with 978 flip-flops (77498 um2), against 7790 cells and 801 flip-flops before the change.

In the logic bench at tt (`signoff sim`, block decks of this tree, build/hop3/logic1) all eleven cases pass, in 13.7 CPU minutes.

| Case | Figure |
| --- | --- |
| ratio_writes_and_droop | passes, the write of 11 loaded len 3 at fine 152 |
| stale_codes | trips at 5.49% (thr 4, N = 10) and 2.57% (thr 2, N = 16) |
| supply_step | hop down from len 2 at fine 15 to len 1 at fine 189, hop back from len 1 at 240 to len 2 at 55 |

Calibration measured pairs 2, 3 and 4 there (1.275, 1.263 and 1.155). No ratio placed both flips of pair 1 in the fine range, so it took pair 2's ratio. The model matches len 2 at fine 15 with len 1 at fine 204 and len 1 at 240 with len 2 at 49, so the hop down still falls 15 codes short and the hop up overshoots by 6, against 53 and 55 before.

