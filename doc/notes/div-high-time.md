# Divider: fb_clk high time just under one period

## What was seen

The first run of the divider at N = 16 and 800 MHz at tt gave an fb_clk high time of 0.992 ph0 periods at the 0.9 V crossings, against the required minimum of one period.

## Cause

fb_clk is the terminal-count flop output, high for exactly one ph0 period, gated with rst_n in a NAND and an inverter. The rising edge of fb_clk (NAND pull-down) was about 10 ps slower than its falling edge (NAND pull-up), which shortened the pulse.

## Fix

The NAND pull-ups were reduced to 0.63 um, so the falling edge of fb_clk is the slower one. The rising edge, which the PFD uses, is unchanged. The high time is now 1.04 periods at 800 MHz and 1.06 periods at 1.1 GHz (tt, benches/div.sp).
