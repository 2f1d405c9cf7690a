# Closed-loop transistor run time

## Seen

The plan estimated 25 minutes a corner for the whole transistor deck, settling 1 us at 50 steps a cycle and measuring 25 reference cycles at 200 steps a cycle. A shortened run of the `loop` deck at tt (0.25 us at 50 steps a cycle, then three cycles at 200) ran at about 3.4 s of CPU a nanosecond in the coarse part and 13.5 s a nanosecond in the fine part, after about 90 s of netlist expansion. The full run is therefore about 57 minutes of settling and 110 minutes of measurement, close to three hours a corner.

The one run of the whole deck at tt (111 CPU minutes on a loaded machine) locked at 0.743 us and held, but its 25 measured cycles came right after the change to 200 steps a cycle. That change moves the simulated ring by about 0.5%, and the loop was still pulling in through them (5 count errors).

## Cause

- The deck holds about 1,550 MOSFETs (the picker 462, the two delay lines 420, the divider 221, the ring 146), and each Newton iteration costs about 11 ms in the kit's BSIM4 models.
- The XSPICE bridges of the co-simulated lock detector make ngspice lower trtol to 1, which doubled the rejected time points in a 12 ns comparison (277 against 15).
- The simulated ring frequency depends on the time step, so a run that changes its step part way re-settles.

## Fix

- `.options xtrtol=7` keeps trtol at 7 with the bridges present, and KLU with vntol of 0.1 mV and abstol of 0.1 nA saved about 20% more.
- Every transistor run keeps one step, 100 steps a ring cycle, from start to end, and the open-loop run that places the preset runs at the same step.
- The bench is the specification's two-run fallback. A settling run with the ring and divider behavioural gives the lock time. Two short runs of the whole deck, side by side, give the in-lock figures: a sign run of twelve reference cycles with three reference steps, and a quiet run of eleven cycles whose last eight are measured. Every run of the whole deck starts its ring from the last state of a 500 ns run of the ring alone, which takes about 2.3 CPU minutes.
- Each run prints its own CPU minutes, and the bench prints its total. `make loop-full` runs the whole deck from a 2 ns error at one step for the record.
- Still open: a leaner picker, divider and delay line would cut the whole run roughly in proportion to their device count.
