# Watchdog later than six feedback cycles

## Seen

The reference_stop case of the logic bench (benches/logic_cases.py on Verilator, loop model with the plan's design values, ratio 16) stopped the reference in lock. Hold rose 203.8 ns after the last reference edge, against 6 fb_clk periods at 800 MHz (120 ns), and the ring fell 14.4% before it, against 10.9% allowed.

## Cause

- With no reference edge, DN stays on, so the ring fell from 800 to 553 MHz within two cycles and each later fb_clk cycle took 24 to 33 ns instead of 20 ns.
- The watchdog counted four fb_clk edges with no reference edge seen after its two-flop synchronizer, so it fired on the sixth or seventh fb_clk edge after the last reference edge.

## Fix

The watchdog now fires on the third fb_clk edge with no reference edge seen, which is five or six fb_clk cycles after the last reference edge, so at least four whole cycles have passed without one. The lock tests check the fifth cycle (tests/test_lock_rtl.py). A lower count would fire with fb_clk at twice the reference, which a write from 16 to 8 gives while the ring is still at 800 MHz, because the synchronizer can stretch a gap of two fb_clk cycles to three.

The same two cases (reset_and_calibration, then reference_stop) were rerun with the change. Hold rose 133.9 ns after the last reference edge, and the ring's fall and its drift while held were within the case's bounds. The 120 ns bound is still missed, because five cycles of the slowed ring take longer than six periods at 800 MHz, and a watchdog that counts fb_clk cycles through a synchronizer cannot fire sooner without the false alarm above.
