# PFD lock window: second clock edge when fb leads

## What was seen

The first window flop was clocked by ref_clk OR fb_clk through the 1 ns chain. In benches/pfd.sp at tt, a 3 ns lead of fb gave a 3.28 ns dn pulse but wide = 0 at the falling edge of ref_clk, while every other wide case was flagged correctly.

## Cause

fb_clk is high for only one ph0 period (1.25 ns at 800 MHz). When fb leads by more than that, fb_clk has fallen before ref_clk rises, so the OR has two rising edges in one reference cycle. The first edge sampled dn high, and the second one, 1 ns after ref_clk, sampled it low again after the reset.

## Fix

The window now starts on the first up or dn edge and is held by a small latch (started = any OR (started AND ref_clk)) until ref_clk falls. The chain is driven from this latch rather than from up or dn, because the 300 ps minimum pulse would not pass through a 1 ns chain intact. With the fix all nine phase errors give the expected flag.
