# Detector lines that started at mid-rail

## What was seen

At ff_1v89_m40c with tclk 1.25 ns and ph0 starting two periods after the first load, the detector bench stopped: an output edge of line A did not match the direction of its launch. Both launch outputs started at 0.92 V, fell at 0.07 ns with no edge of ph0, and the line outputs toggled at 0.31, 1.29, 3.20 and 5.81 ns.

## Cause

The launch flop's output node floats while ph0 is low, and the operating point left it near mid-rail, with every node of the line after it. The nodes settled once the transient started, and edges ran down the lines for as long as the longest delay. The bench had waited 10 ns before starting ph0, which hid this at ss and tt but cost eight periods at 1.25 ns.

## Fix

The deck holds each launch flop's output low for the operating point with .ic, so each line starts settled and the first output edge of each line belongs to its first launch. ph0 starts two periods after the first load.
