# Loop model: run time with the preset closed

## Seen

The logic bench took about 31 CPU minutes, most of it in four calibrations of about 31,000 reference cycles each, where the filter preset is closed and the pump held. `Loop.step` cut every period into segments of at most 0.5 ns there and solved the preset network's eigenvalues afresh in each. A period cost 9.0 ms of CPU at tt (1000 periods from 0.2 V towards the 1.0 V tap with the model parameters of an earlier tt model bench run).

## Cause

The 0.5 ns limit is there because the pump current follows vctrl. With the pump held, or with both outputs off, the current is a constant (the leakage), so the network is linear and its exact solution holds to the next event. The preset network also depends only on the block parameters, so its eigenvalues need solving once.

## Fix

- The preset network is factored once for each `Loop` (`PresetNetwork`), and each segment only solves for its end state.
- The 0.5 ns limit applies only while up or dn is on and the pump is not held.
- With the preset closed, a segment is halved until vctrl moves at most 2 mV in it, because the ring frequency is taken linear in vctrl over a segment. Without this, a preset from 0.2 V to the 1.1 V tap on a curved ring left the fb edges up to 2 ps off after 0.8 us. With it they stay within 0.06 ps of the 0.5 ns segments.

A period with the preset closed now costs 0.65 ms of CPU, 14 times less, with the same fb count (943 edges over the 1000 periods) and the same end voltages to 1e-14 V. The counts of one ratio's calibration as the logic now runs them (4,040 periods at the mid tap, the 1.0 V and 0.8 V taps and back, parameters of the final tt model bench run) take 3.4 s of CPU against 49.2 s before, with the same 4,051 fb edges. `test_preset_step_solved_whole_matches_short_segments` runs the same preset once a reference period at a time and once in 0.5 ns steps, and requires every fb edge within 0.2 ps and both nodes within 1 nV.

## Left open

The logic bench itself was not rerun here, so its new CPU time is not measured. From the figures above, each of its four calibrations of nine ratios should take about half a CPU minute of model time in place of about seven, and `logic-bench-cpu` stays open until the logic bench prints its time.
