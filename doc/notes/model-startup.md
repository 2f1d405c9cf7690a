# Start-up estimate of the loop model

## Seen

The model's start-up estimate followed a sequencer of its own. It preset each tap until both filter nodes were within 5 mV, ran five band counts and two gain counts, and locked from the exact mid tap. It left out the bias wait, the word handshake and the line searches, and took a cold start to be a calibration of N = 16 alone. The model bench gave 63.3 us for the cold start and 623 us for the calibration at tt.

## Cause

The estimate followed its own sequencer and not the logic's, so every step that the logic adds was missing from it.

## Fix

`start_up` follows the logic step by step: the 128-cycle bias wait, the handshake ahead of each count, the 320-cycle wait after a change of tap and 32 after a change of band, six band counts of 128 cycles, two or four gain counts of 1024 cycles, the release and lock, and the line searches at every ratio. It calibrates all nine ratios, as the logic does after every reset. `test_start_up_counts_every_step` checks the counts against hand counts.

## Result

Model bench at three corners (build/model2):

| Figure | tt | ss_1v71_125c | ff_1v89_m40c |
| --- | --- | --- | --- |
| cold_start_us | 787.7 | 1062 | 783.9 |
| calibration_us | 784.5 | 1059 | 780.7 |

The logic bench at tt gave 39,295 reference cycles (786 us) for calibration and the first lock at N = 16, within 0.2% of the estimate.

These figures include a trim search of the detect line at every ratio. The trim went when the lines became self-locked, and `start_up` now counts the length scan and fine search of both lines in its place.
