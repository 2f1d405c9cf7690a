# Loop model: preset settling in the gain count

## Seen

The filter deck (benches/lpf.sp) needs up to 5.07 us at ss_1v71_125c to bring vctrl within 1 mV of a tap from the far end of the range, while the logic counts 32 reference cycles (0.64 us) after a change of tap. The model's own calibration counted at the exact tap voltages, so its current codes and the settling and bandwidth figures taken with them did not carry the count error that this leaves.

## The model's preset network

`Loop` already closed the preset through the ladder's source resistance and the two switch resistances, which the filter block deck (benches/model_filter.sp) measures with a 10 uA step into vctrl at the mid tap. The logic bench, which steps `Loop`, therefore counted through a settling preset. At ss_1v71_125c a count stepped through `Loop` gave a spread of 71 at N = 16 after the 32-cycle waits, against 74 with the taps settled.

We checked that this network settles as the filter deck does. The model bench now prints preset_settle_worst_us, the time for both filter nodes to come within 1 mV of each tap from 1.4 V (codes 0 to 4) or 0.4 V (codes 5 to 10), as benches/lpf.sp starts them:

| Corner | Source resistance, switch | Model | benches/lpf.sp |
| --- | --- | --- | --- |
| tt | 12.49 kohm, 1.872 kohm | 4.02 us | 3.66 us |
| ss_1v71_125c | 15.79 kohm, 2.829 kohm | 5.84 us | 5.07 us |
| ff_1v89_m40c | 9.437 kohm, 0.932 kohm | 2.62 us | 2.51 us |

The model takes the resistance measured at the mid tap for every tap, and it settles slower than the deck at every code (5.16 to 5.84 us against 3.23 to 5.07 us at ss), by 4 to 15% at the slowest code. It errs towards a larger count error.

## Change

`gain_spread` counts as the logic does. From the settled 0.9 V tap, the preset moves to 1.0 V and the count runs over 1024 cycles from the end of the logic's wait, and then the same from there to 0.8 V. The ring cycles in each window are the integral of the ring frequency over the closed-form filter voltage. `choose_icp` and `gain_calibration` take the code from that spread, and a `wait_cycles` argument sets the wait (`None` takes the taps as settled). The model bench prints the spread error against settled taps for every ratio (kvco_count_error_pct).

`test_gain_count_shows_the_preset_still_settling` checks the fall of the spread after a 32-cycle wait against a hand estimate (3.9 counts of 124 for the plan's network), that the logic's wait gives the settled count, and that the count agrees within one edge with `Loop` stepped through the same wait and window.

## Results

With the 32-cycle wait that the logic had, the model bench (`signoff sim signoff/wale.toml model --corner C`) gave these spread errors against settled taps:

| Corner | Spread error | Codes moved by it |
| --- | --- | --- |
| tt | -0.7 to -2.3% | N = 10 and 15, from 3 to 4 and 4 to 5 |
| ss_1v71_125c | -1.1 to -3.7% | N = 9, from 6 to 7 |
| ff_1v89_m40c | 0 to -1.2% | none |

At ss the higher code at N = 9 raised the highest bandwidth to 5.33 MHz (N = 9), against 4.94 MHz (N = 10) before.

The logic now waits 320 cycles (6.4 us) before the first band count of each ratio and before both gain counts, and 32 cycles before the other band counts, where the tap does not move. The model follows it (`PRESET_WAIT_CYCLES` and `BAND_WAIT_CYCLES`), and `test_sequencer_counts_match_the_logic` requires both to equal the logic's. The figures with the longer wait are in the model notes on the gain calibration and the start-up.
