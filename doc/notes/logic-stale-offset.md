# Line codes carried to a new ratio

## Seen

In the logic bench's stale_codes case of the clean-clone signoff run (RTL around the model at tt), vtile was raised 5% and thr moved from 2 to 4 after calibration. After 40 us the DLL at N = 14 had moved from fine 115 to 129 and 130. The write of 10 then loaded length 4 and fine 31, the line read early for the next 60 cycles, and the detect line tripped at 6.68% in the first locked cycle, against 6.28% on the live codes just before the write.

## Cause

- A fine code adds a fixed share of the delay at code 0 (1/617 in the model's line fit), so an offset of d codes at stored code f is a delay share of d / (617 + f). The 18 codes carried from N = 14 (stored near 148) to N = 10 (stored near 50) were about 2.5 codes short.
- A hop of one length was counted as the tap size in codes measured at the stored code, while the DLL hops near code 16 or 239, where a tap holds a different number of codes.
- Calibration stored the fine codes without the threshold, so with thr at 2 the DLL walked about 35 codes (22 us) at the first ratio, and a write inside that time carried part of the walk.

## Fix

- The offset is carried as a delay share, divided by 617 + f_left and multiplied by 617 + f_new.
- Calibration searches the fine flip point again with the programmed threshold and stores that code.

## Result

The write of 10 then loaded fine 33 with the DLL's lock at 35, and tripped at 6.49% against 6.28%. The rest of the error came from the model's line fit (see its note). With each edge fitted apart (build/stale3/logic4) stale_codes tripped at 5.49% at thr 4 and 2.62% at thr 2, and the case passes.
