# Loop model: start-up estimate

## Seen

The model's start-up estimate followed a sequencer of its own. It presets to each tap until both filter nodes were within 5 mV, ran five band counts and two gain counts, and locked from the exact mid tap. It left out the bias wait, the word handshake, the line's length scan and fine searches, and the detector trim, and it took a cold start to be a calibration of N = 16 alone. The model bench gave 63.3 us for that cold start and 623 us for the calibration at tt.

## What the logic does

After reset and after recal, the sequencer in the logic runs these steps, in reference cycles:

| Step | Cycles |
| --- | --- |
| Bias wait | 128, once |
| Ahead of each count and of the release: set-up, send and handshake | 2 + about 6 |
| Wait after a change of tap (first band count, gain counts) | 320 |
| Wait after a change of band, and before release | 32 |
| Band counts (four binary trials, the band found and the next slower one) | 6 x 128 |
| Gain counts at 1.0 and 0.8 V, twice where the code runs out | 2 x 1024 or 4 x 1024 |
| Release from the mid tap, then lock | 1, then until lock asserts |
| Length scan, one length a step | 8 for each length up to the first late one |
| Fine searches at that length and the one below, and again with the threshold loads on where a threshold is set | 2 x 8 x 8, or 3 x 8 x 8 |
| Detect-line trim | 5 x 8, plus 2 |
| End of calibration, lock again at the programmed ratio | 1 + 32 |

It calibrates all nine ratios after every reset. The lock detector restarts when calibration ends, and clk_tile starts when lock asserts again. The DLL's own lock flag gates nothing. The handshake carries the word through two fb_clk flops and back through two ref_clk flops, which we take as six reference cycles with fb_clk near the reference.

## Change

`start_up` now follows those steps. The release starts from the filter state 32 cycles after the preset moves from the 0.8 V tap to mid, as the model's preset network gives it, and lock is the model's lock time from there. A ratio at which `gain_calibration` counts a second band gets the two extra gain counts. The length scan is taken from the line fit where the parameters carry one (the logic bench asks for it), and otherwise it runs through all nine lengths, an upper bound of 242 cycles (4.84 us) a ratio for the line and trim together. The bench prints cold_start_us (from reset until lock at the programmed ratio) and calibration_us (the nine ratios alone). Where the programmed ratio is not the last one calibrated, the estimate adds the model's settling time of that write.

`test_start_up_counts_every_step` checks the counts, the waits, the line cycles against hand counts on the plan's line at N = 8 and 16 and with no line fit, and the write that follows when the last ratio calibrated is not the programmed one.

## Bias start-up

The logic waits 128 cycles (2.56 us) for the bias whatever the bias does, so the estimate carries that wait. The bias deck (`signoff sim signoff/wale.toml bias_deck`) brings the pump's bias current to 90% of its final value 0.99 us (tt), 0.89 us (ss_1v71_125c) and 1.04 us (ff_1v89_m40c) after the start of a 1 us supply ramp, well inside the wait.

## Results

Model bench (`signoff sim signoff/wale.toml model --corner C`), with the logic's 320-cycle preset wait and second band:

| Figure | tt | ss_1v71_125c | ff_1v89_m40c |
| --- | --- | --- | --- |
| cold_start_us | 787.7 | 1062 | 783.9 |
| calibration_us | 784.5 | 1059 | 780.7 |
| calibration_lock_worst_us | 1.92 | 2.64 | 1.58 |
| Ratios with a second band | none | N = 11 to 15 | none |

The estimate before this change was 63.3 us for N = 16 alone and 623 us for the calibration at tt. The logic bench at tt gave 39,295 reference cycles (786 us) for calibration and the first lock at N = 16 with the same logic, within 0.2% of the estimate. Each ratio's line scan, fine searches and trim are taken at their upper bound of 4.84 us, because the model bench does not measure the line.
