# Loop bandwidth and peaking at the slow and fast corners

## Seen

The model bench (build/model2), with the current codes chosen by the logic's rule, gives these worst figures over N = 8 to 16.

| Corner | Bandwidth | Peaking | Current codes |
| --- | --- | --- | --- |
| tt | 3.03 to 3.66 MHz | 0.94 dB | 3 and 4 |
| ss_1v71_125c | 3.65 to 5.63 MHz | 0.68 dB | 6 and 7 |
| ff_1v89_m40c | 2.63 to 2.92 MHz | 1.31 dB | 0 to 2 |

The specification asks for 2.8 to 4.2 MHz and at most 1 dB, so ss misses the bandwidth and ff misses both. At ss the code runs out at N = 11 to 15, and the logic's second band moves N = 11, 12, 13 and 15 to a faster band that locks at 0.64 to 0.73 V, which raises the bandwidth at N = 11 from 4.52 to 5.63 MHz.

## Cause

The calibration counts Kvco only. The pump current at code 4 is 45.1 uA at ss, 40.9 uA at tt and 40.7 uA at ff, and the loop resistor 13.8, 12.0 and 10.2 kohm, so ss runs about 25% above its calibrated gain. At ff the lower R C1 moves the zero up by about 30%, which costs phase margin. The relative gain also runs from 0.36 to 0.98 per volt over the corners, so the code sits at the top of its range at ss and at the bottom at ff, where no code can take up the rest.

## Fix

Not made yet. A fourth current-code bit in wale_cp, about 25 to 67 uA in 12% steps, is the planned fix (`loop-gain-corners` in `signoff/pending`). A count of the frequency change that a fixed number of pump pulses makes, or a pump reference from a resistor of the loop resistor's type, would take up the pump and resistor spread as well.

## Result

Both rows are stretch rows, printed and gating nothing, and they stand open in the datasheet.
