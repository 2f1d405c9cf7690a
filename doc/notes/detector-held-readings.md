# Detector windows postponed with no droop

## What was seen

In a run of the detector bench at tt with tclk 1.25 ns, with no droop (build/det_tt_125_v2), the turn after line A's first window opened no window for line B. Line A had read late, and its seen stayed high until the next turn started.

## Cause

The sense amplifier holds its decision on one edge until the decision on the next edge is made. The DLL clears seen in cycle 5 of a turn and then gathers again, for the other line's check at the start of the next turn. In the bench's compressed turn cycle 5 ended 0.2 periods after the decision edge, while the window's last late reading was still held, since the next decision comes 0.3 to 0.65 periods after its edge. The DLL took that held reading as a late reading of line A with its threshold out and postponed line B's window.

## Fix

Cycle 6 now starts 0.4 periods after the edge of ph0 that follows the window's last first reading, once the decision on that edge, a second reading far from its decision point, has replaced the held one. The same hold is kept clear of the start of each gathering: clear falls 1.35 periods after the window line's first launch edge, once the readings of the earlier launches of both lines are replaced.
