# Loop model: gain calibration as the logic does it

## Seen

With the pump's reference diode at 40 units in place of 7 (every code at well under half its current), the model bench at tt kept the current codes at 2 to 4 and gave a settle_us of 3.24 us, and with the pump at 0.26 of its gain 1.78 us. The codes did not take up the pump error.

## What the logic measures

The sequencer in the logic presets the filter to the 1.0 V tap and then to the 0.8 V tap with the pump held, waits 320 reference cycles after each change, and counts fb_clk over 1024 reference cycles at each. The current code is the one whose pump units times the count spread lands nearest 126 times the units of code 4, with every boundary halfway between neighbouring products. The pump units are 210, 238, 266, 294, 330, 374, 418 and 462 for codes 0 to 7, and 126 is the spread that 0.6/V gives at 42 uA, scaled by 42/40.9 because code 4 gives 40.9 uA at tt. The band trial keeps a slower band when the count over 128 cycles is above 128. Where the top code is still short of the target, or the bottom code above it, the logic counts the gain again in the other band either side of the target (if its band count was within 16 of 128) and keeps the band whose code lands nearer.

The logic therefore calibrates Kvco alone. A pump that is off by the same share in every code keeps its code in the logic too, so the finding is one of the calibration's method and not of the model.

## Change in the model

The model took the code from its own rule (42 uA at code 4 in 12% geometric steps, aimed at 0.6/V) and counted at the exact tap voltages. It now follows the logic:

- `gain_code` holds the logic's pump units, its target spread of 126 and its integer boundaries (185, 165, 148, 133, 118, 105 and 94 counts);
- `gain_spread` counts through the preset network from the settled 0.9 V tap to 1.0 V, then from there to 0.8 V, each after the logic's wait (see the note on the preset settling);
- `gain_calibration` counts the second band where the code runs out, as the logic does, and `calibrate` returns its band and code;
- the band trial keeps a slower band on a count above 128, where it kept it on 128 as well.

`test_gain_code_follows_the_logic_boundaries` checks every boundary from both sides, `test_gain_calibration_counts_kvco_and_not_the_pump` checks the counts and codes at 0.6/V and 0.48/V and that a pump at half current keeps code 4, and `test_second_band_where_the_code_runs_out` checks the second band by hand counts at 0.3/V.

## Results

Model bench at tt on the committed blocks (`signoff sim signoff/wale.toml model --corner tt`), before and after this change:

| Figure | Before | After |
| --- | --- | --- |
| Current codes, N = 8 to 16 | 2, 3, 3, 3, 3, 3, 4, 4, 4 | 3, 3, 3, 4, 4, 4, 4, 4, 4 |
| bandwidth_mhz | 3.00 to 3.46 | 3.03 to 3.66 |
| peaking_db | 0.94 | 0.94 |
| settle_us | 1.30 | 1.26 |

The codes rose by one at N = 8 and 11 to 13 because the logic aims at a spread of 126 where the model aimed at 122.9. After the logic's 320-cycle wait the counted spread equals the settled one at every ratio, and no second band is counted at tt.

## Left open

A pump error is taken up neither by the logic nor by the model, and `model-icp-calibration` stays open with `loop-gain-corners`. Taking it up needs a change to the logic's calibration, for example a count of the frequency change that a fixed number of pump pulses makes, which measures Icp Kvco / C.
