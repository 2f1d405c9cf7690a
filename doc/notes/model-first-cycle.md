# Loop model: first cycle of a phase step

## Seen

In the clean-clone signoff run at ff_1v89_m40c, the sign run (whole transistor deck, 200 ps start, -400 ps reference step at cycle 6) and the model's `phase_step` gave these phase errors about their settled offsets:

| Cycle | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| Transistors (ps) | -211.4 | -104.9 | -47.6 | -18.0 | 1.3 | 9.8 | 412.4 | 300.5 | 200.0 | 123.0 | 67.2 | 23.4 |
| Model before the fix (ps) | -211.4 | -211.4 | -146.9 | -94.1 | -55.9 | -28.9 | 389.9 | 281.0 | 190.1 | 123.7 | 76.2 | 42.4 |
| Model after the fix (ps) | -211.4 | -147.3 | -94.8 | -56.6 | -29.5 | -10.5 | 402.4 | 290.4 | 197.0 | 128.6 | 79.5 | 44.5 |

The model repeated the start error in cycle 1 and then lagged the transistors by about one cycle.

## Cause

The start error entered at the fb edge. With fb early, the first fb edge comes before the reference edge that opens the model's first step, so dn is already asserted at time 0. `Loop` set dn but began integrating the filter at time 0, so the 211 ps of dn current ahead of the reference edge never reached the filter. Only the reset overlap was pumped in cycle 0, where up and dn cancel. A late start was not affected, because its up pulse lies inside the first step.

## Fix

`Loop` now integrates the filter and the ring phase from the early fb edge to time 0 with dn on, before the first step. The first-cycle correction of a 200 ps start is then 53.9 ps (early) and 54.0 ps (late) by hand for the plan's loop, and the model is within 0.4 ps of both (`test_start_error_is_corrected_from_the_first_cycle`).

The rows above were recomputed with the model parameters of an earlier ff model bench run, whose cycle 0 to 11 figures before the fix lie within 0.8 ps of those in the table. From cycle 6 on, the largest difference to the transistors falls from 5.64% to 5.29% of the step. Over all twelve cycles it falls from 106.5 ps to 47.2 ps.

## What remains in cycles 1 to 3

The transistor run still corrects about 42 ps more than the model in cycle 1. The saved sign run waveforms show two start conditions of the transistor run behind this:

- The ring's period over the 16 cycles before the first fb edge was 1251.05 ps, 0.08% slow against 800 MHz, and still shortening as the ring warmed up. That alone adds about 17 ps a cycle of lag.
- The first pulse moved the ring by about 90 ps over the next cycle, where the model gives 64 ps. The pulse after the step moved both by 112 ps, so the extra comes with the first pulse after the pump is released.

Neither is part of the loop's dynamics, so the model is compared from the step onward, as the loop bench already does.

## Several reference steps

`phase_step` takes an optional list of steps, each a (cycle, size in seconds) pair, in place of its single step. Without the list it behaves as before. A step at a cycle outside 1 to the last cycle, or of a size that is not finite, is refused.
