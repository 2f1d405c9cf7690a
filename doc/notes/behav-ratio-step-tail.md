# Slow frequency tail after a ratio write

## Seen

`benches/loop_behav.py` at its defaults (f0 800 MHz, kvco_rel 0.6, 42 uA, 12 kohm, 40 pF, 0.8 pF) writes N from 16 to 15 on a falling reference edge near 1 us. The frequency averaged over each reference cycle undershoots to 745.4 MHz, 0.6% below the target, about 0.25 us after the write, and then creeps up. It is within 0.1% only 1.07 us after the write, and the lock window is clean for 32 cycles 1.43 us after it. Larger writes with the band held take longer:

| Write | Within 0.1% (us) | Lock window clean (us) |
| --- | --- | --- |
| 16 to 15 | 1.07 | 1.43 |
| 16 to 14 | 1.35 | 1.71 |
| 16 to 12 | 1.65 | not within the 2 us after the write |

## Cause

The zero at 0.33 MHz (R C1 = 480 ns) sits well below the crossover, near 2.4 MHz by hand, so the closed loop keeps a pole close to the zero. Its residue leaves a tail of a few MHz that decays with a time constant near R C1.

## Consequence

This is the behavioural loop, not the model that the ratio_settling row judges, but the two share the filter. A write of one step meets the specification's 2 us with about 0.9 us to spare at tt. Larger writes rely on the stored band taking up most of the step, and stretch requests stay ignored for the 1.4 us or more until lock returns. No filter value was changed here.
