# Starting the transistor loop in lock

## Seen

The first in-lock runs of the loop bench (ten reference cycles of the whole deck at tt and ss_1v71_125c) did not stay in lock. The feedback edge drifted by 250 to 430 ps over the ten cycles, one reference cycle counted 17 ring cycles, and up to five cycles were scored with charge of the wrong sign.

## Cause

- The simulated ring runs about 0.4% faster at 100 steps a cycle than at 50, so a preset taken from a run at 50 steps was 3 MHz off.
- The ring speeds up by a few tenths of a percent over some tens of nanoseconds after its start, so a frequency read 35 ns into the open-loop run was about 1 MHz low.
- The count windows were centred on ref_clk, while fb_clk lags ph0 by the divider's delay (418 ps at tt, 547 ps at ss).
- The operating point left the PFD with up asserted, and the first 1.1 ns up pulse lifted vctrl by 43 mV.
- With stretch_en high, the delay line read late and the picker stretched every cycle.

## Fix

- The open-loop calibration runs at the in-lock runs' step, and every run keeps one step throughout.
- The ring starts warm from a run of its own, and the open-loop frequency is read from its last three 10 ns windows.
- The count windows move with the divider's delay measured in the open-loop run.
- The pump is held until the divider is released, as the start-up sequencer does.
- stretch_en is low in the in-lock runs, and both start from the model's settled filter state.

## Result

With these fixes and the ring warm-up, the sign and quiet runs of the loop bench gave no count error in twenty cycles at three corners, and the quiet run's phase error held within 6.4 to 16.1 ps of its mean (build/loop2).
