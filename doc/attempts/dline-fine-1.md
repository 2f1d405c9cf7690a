# Fine DAC step, attempt 1: one length for every bit of a segment

## Starting point

The line deck at tt gave the largest fine step as 0.39% of the delay at len 2 and 0.31% at len 6, at the carries into 64 and 128, where bits 6 and 7 were single l=0.5 devices scaled against l=0.15 devices and pairs below them (build/line_tt_base).

## Change

Every bit of a segment was built at one length. Bits 4 to 7 were 1, 2, 4 and 8 copies of a minimum-width unit, with the length chosen so that the unit carried 16 steps, and bits 0 to 3 were pairs at the same length. Segment 0 used a 0.84 um unit at l=0.26.

## Run and figure

A scratch deck built from the line deck's delay cases (codes around each carry at len 0, 2 and 6, tt, nominal), not a project bench.

| Figure | Before | After |
| --- | --- | --- |
| Bits 4 to 7, share against binary | scaled singles | 1.01 to 1.05 |
| len 0 at fine 0, rising launch | 0.887 ns | 1.029 ns |
| Span at len 2, rising / falling launch | 39.3 / 47.0% | 31.5 / 36.8% |
| Largest carry step, len 6 | 0.31% | 0.25% |

The upper bits became binary, but the copies' gate overlap and the longer pairs added about 18% fixed load. At the line deck's ratio of 1.30 between ss_1v71_125c and tt, len 0 would come to about 1.34 ns against 1.25 ns (not run at that corner), and the span fell well below 43%, so the change was not kept as it stood.
