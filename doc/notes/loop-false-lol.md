# Loss of lock flagged in lock at ff

## Seen

In the settling run of the loop bench at ff_1v89_m40c (`signoff sim signoff/wale.toml loop --corner ff_1v89_m40c`, after the ring warm-up was added) lock rose at 1.262 us, fell with lol at 1.522 us and rose again at 2.282 us, so lock_time_us read 2.28 us against the 2 us limit and settling_lol_at_end was 1. The loop itself had settled. The phase error went through zero near 1.39 us and stayed between 2 and 14 ps up to the loss, with no wide pulse from 1.2 to 1.6 us. The clean-clone signoff run's settling run at ff, on nearly the same trajectory, never lost lock, and neither did this bench's run at tt.

## Likely cause

No window of 64 cycles had closed since lock and no cycle was wide, so the watchdog is the only condition left that can clear lock there. It samples a toggle of ref_clk on rising edges of fb_clk, and in lock these edges come within picoseconds of each other. The settling run takes 25 ps steps, so the order of the two edges in the co-simulated logic flips from cycle to cycle as the error drifts through a few picoseconds. A toggle seen one fb_clk cycle late is followed by two toggles in one cycle, which cancel in the edge detector and count as a cycle with no reference edge. In silicon the first synchronizer flop resolves either way when the edges meet, so the same thing can happen.

We have not confirmed this in a directed test of the watchdog.

## Fix

Not made here, because the watchdog belongs to the logic. Sampling the reference toggle on the falling edge of fb_clk would keep it half a cycle away from the aligned edges, and a count of the toggles seen in place of their parity would not lose two toggles in one cycle.
