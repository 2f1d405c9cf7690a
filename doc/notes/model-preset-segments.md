# Model run time with the preset closed

## Seen

The logic bench took about 31 CPU minutes, most of it in four calibrations of about 31,000 reference cycles each, with the filter preset closed and the pump held. `Loop.step` cut every period into segments of at most 0.5 ns there and solved the preset network's eigenvalues afresh in each, at 9.0 ms of CPU a period at tt.

## Cause

The 0.5 ns limit is there because the pump current follows vctrl. With the pump held the current is a constant, so the network is linear and its exact solution holds to the next event. The preset network depends only on the block parameters, so its eigenvalues need solving once.

## Fix

- The preset network is factored once for each `Loop` (`PresetNetwork`), and each segment solves only for its end state.
- The 0.5 ns limit applies only while up or dn is on and the pump is not held.
- With the preset closed, a segment is halved until vctrl moves at most 2 mV in it, because the ring frequency is taken linear in vctrl over a segment. Without this, a preset from 0.2 V to the 1.1 V tap left the fb edges up to 2 ps off after 0.8 us.

## Result

A period with the preset closed costs 0.65 ms of CPU, 14 times less, with the same 943 fb edges over 1000 periods and the same end voltages to 1e-14 V. One ratio's calibration counts take 3.4 s of CPU against 49.2 s. `test_preset_step_solved_whole_matches_short_segments` requires every fb edge within 0.2 ps of the 0.5 ns segments. The logic bench then took 13.7 CPU minutes at tt (build/hop3/logic1), about 10 of them in the block decks it runs first.
