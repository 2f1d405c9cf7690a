# Time step of the picker bench

## Seen

At 50 time points a cycle the picker bench gave a stretch error of 0.54 and 0.56 points at 800 and 400 MHz at tt, against 0.30 and 0.19 at 100 points, and the nominal clk_tile periods alternated between 1.0026 and 0.9994 of their mean.

## Cause

The picker's and output buffer's edges are a few tens of picoseconds long and do not slow down with the ring, so a step that is a fixed share of the cycle is too coarse on them, most of all at 400 MHz.

## Fix

The run and the ring search take 75 points a cycle at 800 MHz and 100 at 400 MHz, where 75 scattered the stretched periods by about 0.2 points. The timed controls are B-source ramps ending on a flat segment, since each PWL corner is a breakpoint that added time points, and each search pair runs in one ngspice process. Device bypass was not taken, as it froze the bias start-up at ff_1v89_m40c.

## Run

Nominal at tt, side by side with the same decks at a quarter of each step (build/picker_tt_final, picker_tt_quarter):

| Figure | 75 / 100 points | 300 / 400 points |
| --- | --- | --- |
| Stretch error at 800 / 400 MHz (points) | 0.60 / 0.18 | 0.65 / 0.16 |
| Shortest pulse at 800 / 400 MHz (%) | 49.02 / 49.68 | 49.04 / 49.66 |
| CPU time (minutes) | 2.29 | 6.61 |

Against the quarter step, stretch_step moved by 0.05 points and min_pulse by 0.02. A run took 1.1 to 1.6 CPU minutes in the clean-clone CI run of commit 00ef6e5.
