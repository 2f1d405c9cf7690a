# Loop bandwidth and peaking at the slow and fast corners

## Seen

The model bench (block decks on the schematic, `signoff sim signoff/wale.toml model --corner C`) gives these worst figures over the ratios 8 to 16, with the current codes chosen by the logic's rule:

| Corner | Bandwidth | Peaking | Current codes |
| --- | --- | --- | --- |
| tt | 3.03 to 3.66 MHz | 0.94 dB | 3 and 4 |
| ss_1v71_125c | 3.65 to 5.63 MHz (N = 11 highest) | 0.68 dB | 6 and 7 |
| ff_1v89_m40c | 2.63 to 2.92 MHz (N = 14 lowest) | 1.31 dB | 0 to 2 |

The specification asks for 2.8 to 4.2 MHz and at most 1 dB, so ss misses the bandwidth and ff misses both. Before the model took the logic's rule, the figures were 3.00 to 3.46 MHz and 0.94 dB at tt, 3.63 to 4.94 MHz and 0.69 dB at ss, and 2.58 to 2.85 MHz and 1.34 dB at ff.

At ss the code runs out at N = 11 to 15, and the logic's second band moves N = 11, 12, 13 and 15 to the next faster band. There the loop locks at 0.64 to 0.73 V, below the 0.8 to 1.0 V window in which the gain is counted, and the bandwidth at N = 11 rises from 4.52 to 5.63 MHz. The faster band counts a larger spread, which the logic reads as more gain, while the pump and R at ss already run the loop above its calibrated gain.

## Cause

The gain calibration counts Kvco only, and the logic sets the current code from the pump's unit counts (code 4 taken as 42 uA at 0.6/V). Two spreads that the count does not see then move the loop:

- the pump current is 45.1 uA at code 4 at ss, 40.9 uA at tt and 40.7 uA at ff;
- the loop resistor is 13.8 kohm at ss, 12.0 kohm at tt and 10.2 kohm at ff, and C1 follows the capacitor corner (45.5, 40.5 and 35.8 pF).

The bandwidth grows nearly as Icp R Kvco / N, so ss runs about 25% above its calibrated gain. At ff the lower R C1 moves the zero up by about 30%, which costs phase margin, so peaking rises while the bandwidth falls. The relative gain also runs from 0.36 to 0.98 per volt over the corners, so the code sits at the top of its range at ss (N = 9 and more) and at the bottom at ff (N = 8), where no code can take up the rest.

## Fix

Not made here, because it changes the pump, the filter or the calibration. The options seen so far are:

- count the frequency change that a fixed number of pump pulses makes, which calibrates Icp Kvco / C in place of Kvco alone;
- derive the pump reference from a resistor of the same type as the loop resistor, so that Icp R holds over the resistor corners;
- widen the code range by one bit at each end.

Both rows are stretch rows, so they are printed and gate nothing.
