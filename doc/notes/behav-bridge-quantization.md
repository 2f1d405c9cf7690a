# Behavioural loop: adc_bridge edges late by a time step

## Seen

The first settling run of `benches/loop_behav.py` (tt parameters, 50 steps a cycle, 25 ps maximum step) locked, but in the last 0.5 us the up pulses ranged from 150.0 to 167.7 ps and the dn pulses from 150.0 to 165.0 ps, where an ideal loop gives a steady width. The reference crossing of vdd/2 sat a median 8.5 ps and at most 24.4 ps ahead of the next time point. The averaged frequency over one reference cycle wandered by about 0.2 MHz, which made the time to 0.1% after a ratio step move by 0.16 us between two formulations of the same model.

## Cause

An adc_bridge reads its input only at analog time points, so each digital edge lands on the first time point past the crossing. Neither the sine from the Verilog-A oscillator nor the mid-edge of the reference is a breakpoint, so both edges are late by up to one step.

## Fix

- The oscillator calls `$bound_step` with the time to its next zero crossing plus 0.05 ps, so a time point falls just past every crossing. The largest lag dropped to 0.06 ps.
- The reference is a repeating PWL with a corner at each mid-edge, so the crossing is a breakpoint. Its lag is now a constant 2.0 ps.

After both, the dn pulses are 150.0 ps and the up pulses drift from 161 to 153 ps with the loop's slow tail, and period_pp fell from 1.03 to 0.43 ps. The same deck at 200 steps a cycle gives the same lock time, settled vctrl and step settling as at 50.
