# Detector delays that moved from launch to launch

## What was seen

With both lines held at length 1, fine 150, and no droop (tt, tclk 1.25 ns), the detector deck gave falling-launch delays of 1255.6, 1259.9 and 1257.3 ps in turn, repeating every twelve periods, and rising ones from 1302.0 to 1304.8 ps. With the reference pulses taken out of the same deck every launch gave 1259.84 and 1304.54 ps. The DLL's readings at one code near the decision point flipped between late and early in the same way, so a lock took more turns than the codes needed.

## Cause

The reference clock was a voltage source with ten short pulses a turn. Each corner of a pulse is a breakpoint, after which ngspice cuts its step, so the time grid under each line's edges changed from launch to launch. The errors of the grid, a few picoseconds over a line of 1.3 ns, are two fine codes. The pulses also cost 25% of the time points.

## Fix

The DLL takes nothing analog from the reference, so the bench now feeds its clock from a d_source of digital events, written for the run's period. The deck ran the same 26 periods in 36.4 s of transient CPU against 49.5 s, and the delays repeat to 0.01 ps.
