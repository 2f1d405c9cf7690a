# First cycle of a phase step in the loop model

## Seen

In the clean-clone signoff run at ff_1v89_m40c, the sign run started 211 ps early. The transistor deck corrected it to -104.9 ps in cycle 1, while the model's `phase_step` repeated -211.4 ps in cycle 1 and then lagged the transistors by about one cycle. Over the twelve cycles the largest difference was 106.5 ps.

## Cause

With fb early, the first fb edge comes before the reference edge that opens the model's first step, so dn is already on at time 0. `Loop` set dn but began integrating the filter at time 0, so the 211 ps of dn current ahead of the reference edge never reached the filter. A late start was not affected, because its up pulse lies inside the first step.

## Fix

`Loop` integrates the filter and the ring phase from the early fb edge to time 0 with dn on, before the first step. For the plan's loop the first-cycle correction of a 200 ps start is then 53.9 ps early and 54.0 ps late by hand, and the model is within 0.4 ps of both (`test_start_error_is_corrected_from_the_first_cycle`).

## Result

Recomputed on the same run, the model gave -147.3 ps in cycle 1, and the largest difference over twelve cycles fell from 106.5 to 47.2 ps. The transistors still correct about 42 ps more in cycle 1. In the saved waveforms the ring ran 0.08% slow and still warming before the first fb edge, and the first pulse after the pump's release moved it by about 90 ps against the model's 64 ps. Neither belongs to the loop's dynamics.
