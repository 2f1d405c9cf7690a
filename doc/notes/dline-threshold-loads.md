# Threshold loads against the detector bench

## Seen

With the threshold loads sized from the line deck's shares at len 4, the detector bench on nominal models found code 2 tripping at 2.01% (tt, 2.5 ns), 2.02% (ff_1v89_m40c, 1.25 ns) and 1.91% (tt, 1.25 ns, len 2), and code 4 at 3.5 to 4.31%.

## Cause

Not fully separated. The trim stopped at the first code that read late, so the detect line could end one trim step longer than the reference, and the shares were taken at len 4 only while segments 1 and 2 use other devices.

## Fix

The loads were made 1.27 times larger on every segment and 1.52 times on segments 1 and 2, which gave 2.47 to 2.56% for code 2 at tt with 1.25 ns. At ss_1v71_125c the same loads gave 1.86% at 1.25 ns and 3.76% at 2.5 ns, so every load was then scaled by 0.87 to centre that spread in the 1.5 to 3.5% window. The three attempts are recorded in doc/attempts/detector-trip-1.md to detector-trip-3.md.

## Result

The loads gave 2.16 to 2.86% nominally at three corners and both periods (build/detector3). They went with the trim, and the threshold is now a drive reduction switched by thr_on (see the note on the threshold share over the fine range).
