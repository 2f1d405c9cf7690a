# Threshold share over the fine range

## Seen

With the model's line fit at tt, len 4 (build/stale3/fit3), the 2.5% setting tripped at 2.01 to 2.89% over fine codes 239 down to 16, and the 5% setting at 4.58 to 5.26% at 1.80 V. The trip followed the lock's place in the fine range as well as vtile.

## Cause

The threshold was a set of loads on the segments up to the selected tap. A load adds a fixed delay at a given length (175.9 ps for code 4 at fine 0 and 172.8 ps at fine 254, len 4), while the fine code adds delay. The threshold's share of the line's delay therefore falls as the fine code rises, and the trip budget carried no term for it (CH9).

## Fix

The threshold is a drive reduction in every segment up to the selected tap, switched in by each line's thr_on, so that it slows a segment by a share of that segment's delay. Its share must stay within 0.1 point over the fine range, and the trip budget carries that 0.1 point.

## Result

The detector bench ramps with the lock at fine codes near both ends of the range. Their figures come from the runs of this change.
