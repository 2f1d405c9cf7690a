# Loop bench operating point at ff

## Seen

After the step of the whole deck was cut to 75 steps a ring cycle, the loop bench at ff_1v89_m40c failed in its open-loop run. Dynamic gmin stepping, true gmin stepping and source stepping all failed, and ngspice fell back to its transient operating point, which had used 21 CPU minutes when the run was stopped.

## Cause

We ran the same deck for 50 ps in three ways. The new netlist with the ring state of build/loop2 reached its operating point by dynamic gmin stepping, and the previous netlist with the new ring state failed. The ring state was the cause. It was taken at the warm-up run's last time point, where ph0 stood at 1.21 V in the middle of an edge, and the change of step had moved that point.

## Fix

The ring state is taken in the middle of ph0's last low half-cycle of the warm-up run (commit c697bfe).

## Result

Taken so, the state gave an operating point by dynamic gmin stepping at all three corners, in 105, 162 and 140 CPU seconds at ff_1v89_m40c, tt and ss_1v71_125c. The ff loop bench then met every row (build/loop3_ff), with the figures in the README.
