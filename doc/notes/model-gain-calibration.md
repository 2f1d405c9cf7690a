# Gain calibration in the loop model

## Seen

With the pump's reference diode at 40 units in place of 7, every code at well under half its current, the model bench at tt kept the current codes at 2 to 4 and gave a settle_us of 3.24 us. The codes did not take up the pump error.

## Cause

The model chose the code by a rule of its own (42 uA at code 4 in 12% steps, aimed at 0.6/V) and counted at the exact tap voltages. The logic counts fb_clk over 1024 reference cycles at the 1.0 V and 0.8 V taps with the pump held, and picks the code whose pump units times the count spread lands nearest 126 times the units of code 4. Both calibrate Kvco alone, so a pump off by the same share in every code keeps its code in either. The finding is one of the calibration's method, not of the model.

## Fix

The model follows the logic. `gain_code` holds the logic's pump units, its target spread of 126 and its boundaries (185, 165, 148, 133, 118, 105 and 94 counts). `gain_spread` counts through the preset network after the logic's waits, and `gain_calibration` counts the band on the other side of the target where the code runs out. Tests check every boundary from both sides and that a pump at half current keeps code 4.

## Result

Model bench at tt: the codes over N = 8 to 16 went from 2, 3, 3, 3, 3, 3, 4, 4, 4 to 3, 3, 3, 4, 4, 4, 4, 4, 4, the bandwidth from 3.00 to 3.46 MHz to 3.03 to 3.66 MHz, and settle_us from 1.30 to 1.26 us. A pump error is still taken up by neither the logic nor the model, and `model-icp-calibration` stays in `signoff/pending`. Taking it up needs a count of the frequency change that a fixed number of pump pulses makes.
