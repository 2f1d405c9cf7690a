# Droop ramps at the detector bench's stops

The detector bench stops its transient at every turn of the DLL and at every poll of a droop ramp, alters the sources that set the codes to load, the track input and the droop, and resumes. The lines, sense amplifiers and DLL keep their state across a stop.

## What was seen

At tt with tclk 1.25 ns, on the first cut of the self-locked lines, the run stopped with "Timestep too small" (a step of 3e-23 s) at the first stop that started a droop ramp, 114 ns and 190 ns into two runs. A ramp was then a behavioural source reading `time`, with a kink at the ramp's start time. Moving the kink before the stop did not help. A step of the droop level alone at the same stop ran on, and so did a probe deck that altered only the level.

## Cause

Altering the rate and start of a ramp written with `time` in the source's expression stalled the time step at the resume, whatever the kink's position. A step of a level did not, since the bench smooths it through 1 kohm into 10 fF.

## Fix

The ramp is now an integrator: a transconductance set by the rate charges 1 pF, and the droop is the bench's level plus the integrator's voltage. At a stop the bench reads the integrator and sets the level so that the droop starts where the ramp should. No source reads `time`. Stops are also kept 0.02 periods clear of the edges of ph0.
