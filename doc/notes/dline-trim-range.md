# Detector line trim range

## Seen

The detect line was trimmed against the reference line with a five-bit code, the reference line sitting at code 16. In the 36 runs of the clean-clone CI run of commit ab4668f, 23 trims sat at code 1 or 31, and the trip at the 2.5% setting ranged from 1.91 to 4.51%, with 10 runs above 3.5%. In the line deck at tt (build/dline3/deck3_tt) the trim covered only 0.9 to 1.8% of the delay either side of mid scale, and its 15 to 16 carry stepped back by 0.5 to 2.0 steps at every length.

## Cause

The two lines differ by more than the trim reaches. In scratch samples of the line pair at tt, the slower launch of the detect line led the reference by up to 39 ps (4.4% of the delay) at length 0 and 29 to 36 ps at lengths 2 to 4, with a sign and size that changed from one length to the next. One detector sample led by 72 ps (5.8% of 1.25 ns), 49 ps of it in segment 1 and 23 ps in the tap switch, output stage and shifter, and the scratch samples at ss_1v71_125c reached 116 ps.

A wider trim with loads on every segment (commit 08832c8) lengthened the line by 16 to 17%, moved the lock at ss_1v71_125c with 2.5 ns and gave a trip of 4.56% there, so it was withdrawn (commit 7e69d36). Holding the mismatch within the 0.3-point share would have needed six bits at about 0.3% a code, and more load again.

## Fix

The trim went (LM2). Each line locks itself with its own threshold switched in and detects with it switched out, so its mismatch, edge asymmetry and sense-amplifier offset are common to its lock and its trip. The TRIM register, the trim codes and the trim search went with it.

## Result

The trip with mismatch on the self-locked lines comes from the detector bench runs of this change.
