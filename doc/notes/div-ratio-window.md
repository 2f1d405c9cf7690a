# Divider: ratio latches and the moment n changes

## What was seen

With n written on the falling edge of ref, about 10 ns after the fb_clk edge in lock, the ratio latches of wale_div closed 10 to 11.4 ns after the fb_clk edge at N = 12 to 14 (finding FL9 of the design review). A write from 12 to 16 could then be loaded as a mixed word such as 0 or 28.

## Cause

The latches are open from the load until the counter reaches state 24, and closed from state 24 through the next load. Where that closing edge falls against the fb_clk edge depends on N and on the ph0 period, and at N = 12 to 14 it fell on the instant the old scheme changed n.

## Fix

The logic now changes n only just after a rising edge of fb_clk. fb_clk rises in state 30, while the latches are closed, and they open on the load one ph0 period later. They close again at state 24, which is at least two ph0 periods after the fb_clk edge (N = 8) and ten at N = 16. The new word therefore settles either while the latches are closed or while they are open, and never while they close. The divider netlist is unchanged apart from the comment on its latches.

## Results

benches/div.sp at 800 MHz changes n from 12 to 16, 16 to 11 and 15 to 16 at 13 instants from one ph0 period before a rising edge of fb_clk to two periods after it, in quarter periods, with 100 ps ramps on the bits. Each case measures the four fb_clk periods from the edge before the change, each of which must count the old or the new ratio, ending on the new one.

| Corner | Cases | Periods neither old nor new |
| --- | --- | --- |
| tt | 39 | 0 |

The tt run measured six periods a case over 190 ns, and printed its cases by step number. The deck now measures four periods over 135 ns to save run time and names each case by quarter periods early or late of the edge. That version and the slow and fast corners have not been run yet.
