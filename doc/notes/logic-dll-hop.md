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

## Fix needed

The hop must keep the delay. The new fine code at the next length is (617 + f) x tap(from) / tap(to) - 617, with the tap ratio of the pair being crossed, not the calibrated pair's. This needs the tap ratio of every neighbouring pair, which calibration can measure in its length scan, and a multiply by a reciprocal as the ratio write already does. The offset carried at a ratio write must use the same tap ratios. The change lies in rtl/wale_dll.sv, rtl/wale_calibration.sv and rtl/wale_logic.sv and was not made here.
