# Line codes carried to a new ratio

## Seen

In the logic bench's stale_codes case of the clean-clone signoff run (RTL around the model at tt), vtile was raised 5% and thr moved from 2 to 4 after calibration. After 40 us the DLL at N = 14 had moved from fine 115 to 129 and 130. The write of 10 then loaded length 4 and fine 31, the line read early for the next 60 cycles, and the detect line tripped at 6.68% in the first locked cycle. On the live codes at N = 14, just before the write, it tripped at 6.28%.

The directed Icarus test showed a second error once the offset was scaled (below). With the line 5% slow and thr at 2, N = 13 had hopped down one length, and the offset carried to N = 8 was 10 codes too large.

## Cause

- A fine code adds a fixed share of the line's delay at code 0 (1/617 in the model's line fit, 1/588 in the directed test), not a fixed share of the present delay. An offset of d codes at stored code f is therefore a delay share of d / (617 + f). N = 14 was stored near code 148 and N = 10 near 50, so the 18 codes carried over were about 2.5 codes short at N = 10.
- A hop of one length was counted as the tap size in codes that calibration measured at the stored code. The DLL hops near code 16 or 239, where a tap holds a different number of codes.
- Calibration stored the fine codes without threshold loads, and the threshold was applied only afterwards. With thr at 2 the DLL then walked about 35 codes (22 us) at the first ratio, and every write inside that time carried part of the walk to the next ratio.

## Fix

- The offset is carried as a delay share. The drift of the ratio being left is divided by 617 + f_left, or by 617 + f_left + step after a hop down, and multiplied by 617 + f_new. After a hop up, the tap above is taken to be the same ratio as the tap below. The divisions use a table of reciprocals in steps of eight codes.
- After the trim search, calibration searches the fine flip point again with the programmed threshold loads on, and stores that code. Where the flip lies outside the fine range, the code found without them is kept.

## Results

The directed Icarus test passes with the hop down. In the logic bench at tt (`signoff sim`, block decks of this tree), the write of 10 in stale_codes loaded fine 33, and the DLL first read late at 35, so the loaded code was within two codes of the lock point, about the DLL's own dither. The detect line tripped at 6.49% in the first locked cycle, against 6.28% on the live codes at N = 14 just before the write. An earlier run of the same logic, whose DLL sat on the other side of its dither at the write, loaded 34 and gave 6.40% against 6.20%.

That was still outside the case's window of 4 to 6%, and the logic was not the cause. The model's line fit gave the code-4 loads 9.69% of the delay at every fine code and read the mean of the two output edges against one period. On the transistor line those loads add a fixed delay at a length, and the sense amplifier decides 84 ps after a period on a rising dl_out and 118 ps on a falling one (doc/notes/model-line-fit.md). A pair of lines with their sense amplifiers at the stale case's codes (len 4, fine 68, 2 ns) tripped at 5.44%.

With each edge fitted apart (commit d0a6ff1, build/stale3/logic2) the write of 10 tripped at 5.53% in its first locked cycle, against 5.04% on the live codes at N = 14, and the write of 16 at thr 2 tripped at 2.56%. The case passes. The supply_step case then failed on the DLL's length hop (doc/notes/logic-dll-hop.md). With the final fit (commit ca6d4f0, build/stale3/logic4) stale_codes gave 5.49% and 2.62%, supply_step passed and ratio_writes_and_droop failed on codes carried across a hop.
