# Detector windows that read one launch with the threshold in

## What was seen

The detector bench at tt with tclk 1.25 ns (build/det_tt_125_base, the bench of commit 9e221db) gave trips at the 2.5% setting of 1.79 to 1.90% on line A and 2.24 to 2.35% on line B, the same lines in the same run. In every window of line A, A had launched 0.23 periods before its threshold went in, and that launch's first reading fell inside the gathering. Line B launched 1.23 periods before and 0.77 periods after, and read two launches made with the threshold in.

## Cause

A turn of six periods kept each line at the same place in its turns, so one line always read a launch that had flown part of the way without its threshold, and its window was decided by the other edge alone. The same line read the faster of its two edges early where the other line read it late, locked longer, and tripped lower.

## Fix

A turn now lasts five periods and starts a quarter period before a rising edge of ph0. With an odd turn, lines A and B in turn launch on that edge and two periods later, with the threshold in over the whole flight. The bench starts tracking in a turn in which line A launches there, and after a reload it starts again the same way. The gathering opens only once the readings made before it are replaced, so no launch made before the threshold went in is read. At tt with tclk 1.25 ns the two lines' readings now overlap, 2.15 to 2.46% on line A and 2.20 to 2.31% on line B (build/det_tt_125).
