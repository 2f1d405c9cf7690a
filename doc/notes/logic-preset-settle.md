# Preset settling before the calibration counts

## Seen

The filter deck (benches/lpf.sp, schematic) needs up to 5.07 us at ss_1v71_125c, and 3.66 us at tt, to bring vctrl within 1 mV of a tap after the preset switch closes from the far end of the range. The sequencer waited 32 reference cycles (0.64 us) after every change before it started a count. The gain count spans 0.2 V, so every millivolt still missing on either tap is 0.5% of the counted gain.

## Cause

The 32-cycle wait was sized for the ring to settle after a band change, and the same wait was used after a change of tap.

## Fix

A count that follows the closing of the preset switch or a change of tap now waits 320 reference cycles (6.4 us). These are the first band trial of each ratio and both gain counts. The other band trials keep the 32-cycle wait, because the tap does not move between them.

In the logic bench at tt, calibration and the first lock at N = 16 now take 39,295 reference cycles (786 us), against about 31,000 (620 us) before. Where the pump code runs out at every ratio, the second gain count of each ratio adds about 2,700 cycles, and the directed Icarus test at 0.4 per volt takes 63,261 cycles (1.27 ms).
