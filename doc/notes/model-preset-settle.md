# Preset settling in the gain count

## Seen

The filter deck (benches/lpf.sp) needs up to 5.07 us at ss_1v71_125c to bring vctrl within 1 mV of a tap from the far end of the range, while the logic counted 32 reference cycles (0.64 us) after a change of tap. The model's calibration counted at the exact tap voltages, so its codes did not carry the count error that this leaves.

## Cause

The count window opened while the preset was still settling. The model's preset network, closed through the ladder's source resistance and two switch resistances measured at the mid tap, settles as the filter deck does, within 4 to 15% at the slowest code. At ss_1v71_125c a count stepped through the model gave a spread of 71 at N = 16 after the 32-cycle waits, against 74 with the taps settled.

## Fix

- `gain_spread` counts as the logic does, through the preset network, from the end of the logic's wait.
- The logic waits 320 cycles (6.4 us) before the first band count of each ratio and before both gain counts, and 32 cycles where the tap does not move. The model takes the same waits, and a test requires both to equal the logic's.

## Result

With the 32-cycle wait, the spread error against settled taps was -0.7 to -2.3% at tt, -1.1 to -3.7% at ss_1v71_125c and 0 to -1.2% at ff_1v89_m40c, and it moved the current code at N = 9, 10 and 15. After the 320-cycle wait the counted spread equals the settled one at every ratio at tt.
