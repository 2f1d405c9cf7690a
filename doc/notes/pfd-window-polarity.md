# PFD lock window: inverted window clock

## What was seen

In the first run of benches/pfd.sp at tt, wide stayed low for phase errors of +1.2 and +3 ns, whose up pulses were 1.6 and 3.4 ns wide. A direct look at the window clock showed it rising 10.5 ns after ref_clk instead of about 1 ns.

## Cause

The chain after the NOR had an even number of inverters, so the window flop was clocked by the falling edge of the reference. It then sampled up and dn long after the reset.

## Fix

The chain now has five inversions (four long-channel stages and one buffer), so the flop clocks on the first edge of the cycle. The long stages were set to L = 0.62 um, which put the threshold at a 1.02 ns pulse at tt in a bisection over phase error whose deck was not kept in the project. benches/pfd.sp shows wide set at ±0.8 ns and clear at ±0.1 ns. Delay grows roughly with the square of L, so small changes to L move the threshold a lot.
