# Starting the transistor loop in lock

## Seen

The first in-lock runs of the `loop` bench (ten reference cycles of the whole deck, tt and ss_1v71_125c) did not stay in lock. The feedback edge drifted by 250 to 430 ps over the ten cycles, one reference cycle counted 17 ring cycles, and up to five cycles were scored with charge of the wrong sign.

## Causes

- The simulated ring frequency depends on the time step. The same ring runs about 0.4% faster at 100 steps a cycle than at 50, so a preset taken from a run at 50 steps was 3 MHz off in a run at 100.
- The ring keeps speeding up by a few tenths of a percent for some tens of nanoseconds after the start from the operating point, so a frequency read 35 ns into the open-loop run was about 1 MHz low.
- The count windows were centred on ref_clk, but the ph0 edge that makes fb_clk leads it by the divider's delay (418 ps at tt, 547 ps at ss). A drift of a few hundred picoseconds then moved that edge across a window boundary.
- The quiet and sign runs of tt (loop bench, whole deck, new delay line) started 82 ps later than placed. The open-loop run that places the reference starts at the vco bench's 800 MHz voltage (0.9015 V), and the closed runs 6 mV lower at the preset, so their ring runs 0.34% slower up to the first feedback edge.
- In the same runs the ring ran about 0.3% slow for its first 40 ns after the start from the operating point, which pushed the phase error late by some tens of picoseconds over the first cycles. The floating band plates cause it, as the note on the ring speed-up from the floating band plates describes.
- With stretch_en high, the new delay line's codes made late_det read late, and the picker stretched every cycle (clk_tile period 1.37 ns against 1.248 ns at ph0), so the quiet run found 118 clk_tile edges in eight reference cycles.
- The operating point left the PFD with up asserted. A 1.1 ns up pulse at the start lifted vctrl by 43 mV, and its relaxation through the filter showed as charge of the wrong sign in the first cycle, because the gate and wire capacitance on vctrl is not in the charge count.

## Fixes

- The open-loop calibration runs at the in-lock runs' step (100 steps a cycle at first, 75 now), and every in-lock run keeps that step throughout.
- The open-loop run lasted 40 ns past the first feedback edge, and its frequency is carried to its settled value from the last three 10 ns windows. Since the ring starts warm from its own run, the open-loop run stops 45 ns after the release.
- The count windows move with the divider's delay measured in the open-loop run.
- The pump is held until the divider is released, as the start-up sequencer will do.
- The divider and pump were released 25 ns after the start, so the ring had warmed up before the first feedback edge. Since the ring starts warm from its own run, they are released at 5 ns. The reference is placed for the ring's speed at each run's starting control voltage.
- stretch_en is low in the in-lock runs, as the period deviation row requires.
- Both in-lock runs start from the model's settled filter state (C1 and C2 about the lock voltage), placed at the open-loop preset, because the model is fitted to the vco bench at 50 steps a cycle.
- A cycle's charge is taken from halfway after the previous reference edge to halfway before the next, so a down pulse that starts on an early feedback edge falls in its own cycle.
