# Supply sensitivity along the detector line

## Seen

In a single-line calibration deck at tt, fine 128 (a scratch deck, not a project bench), a 2.5% droop slowed the line by 3.7% at len 0, 3.6% at len 4 and 3.2% at len 8. With threshold loads in proportion to the delay alone, code 2 would have tripped near 3.5% at len 8.

## Cause

The later segments have a lower supply sensitivity than the first ones, about 1.1 against 1.45, so a threshold sized by delay alone is too large for them.

## Fix

The threshold loads of segments 5 to 8 were scaled by their measured sensitivity, 0.63 of the delay-proportional size, and those of segments 1 to 4 by 0.86.

## Result

In the same deck code 2 then added 4.2%, 3.5% and 3.2% at len 0, 4 and 8, against 3.7%, 3.5% and 3.2% for a 2.5% droop, which put the trip at 2.2%, 2.5% and 2.5%. The threshold is now a drive reduction in each segment (CH9), and its share against each segment's sensitivity comes from this change's detector bench runs.
