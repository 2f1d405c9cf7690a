# Floating phase node in the operating point

## Seen

A probe model with an internal node driven only by `I(x) <+ 1e-9*ddt(V(x)) - 1e-9*V(a)` gave "singular matrix: check node na#x" and failed gmin and source stepping in `op`. Guarding the branch with `if (analysis("static")) V(x) <+ 0;` did not help. A second probe printing the analysis flags with `$strobe` showed `static=1` in an `op` command, but `static=0` and `tran=1` during the operating point that opens a `tran`.

## Cause

`ddt` contributes nothing at DC, so the node has no DC path. ngspice does not tell an OSDI model that the opening point of a transient is static, so the usual guard is never taken there.

## Fix

The oscillator integrates its excess phase with `V(excess) <+ idt(frequency - f0, 0)`. The initial condition holds the node at 0 in every operating point, and a probe integrating 0.5e6 for 10 ns gave 5 mV in `tran`, the hand value. The settling run starts cleanly from a vctrl preset of 0.95 V, away from vmid.
