# Starting the transistor loop in lock

## Seen

The first in-lock runs of the `loop` bench (ten reference cycles of the whole deck, tt and ss_1v71_125c) did not stay in lock. The feedback edge drifted by 250 to 430 ps over the ten cycles, one reference cycle counted 17 ring cycles, and up to five cycles were scored with charge of the wrong sign.

## Causes

- The simulated ring frequency depends on the time step. The same ring runs about 0.4% faster at 100 steps a cycle than at 50, so a preset taken from a run at 50 steps was 3 MHz off in a run at 100.
- The ring keeps speeding up by a few tenths of a percent for some tens of nanoseconds after the start from the operating point, so a frequency read 35 ns into the open-loop run was about 1 MHz low.
- The count windows were centred on ref_clk, but the ph0 edge that makes fb_clk leads it by the divider's delay (418 ps at tt, 547 ps at ss). A drift of a few hundred picoseconds then moved that edge across a window boundary.
- The operating point left the PFD with up asserted. A 1.1 ns up pulse at the start lifted vctrl by 43 mV, and its relaxation through the filter showed as charge of the wrong sign in the first cycle, because the gate and wire capacitance on vctrl is not in the charge count.

## Fixes

- The open-loop calibration runs at the in-lock run's step (100 steps a cycle), and the in-lock run keeps that step throughout.
- The open-loop run lasts 40 ns past the first feedback edge, and its frequency is carried to its settled value from the last three 10 ns windows.
- The count windows move with the divider's delay measured in the open-loop run.
- The pump is held until the divider is released, as the start-up sequencer will do.
