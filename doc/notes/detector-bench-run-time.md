# Run time of the detector bench

The detector bench runs the DLL's lock, the trim, the relock at each threshold and six droop ramps in one transient of the two lines and their sense amplifiers. A controller written in SystemVerilog (benches/detector_control.sv, built by benches/detector.mk) runs in d_cosim beside the circuit. It reads both sense amplifiers every cycle and drives the length, fine, threshold and trim codes through DAC bridges and 1 kohm, and the droop of vtile in steps of 0.05%. The transient stops once, after the tap table below, and never to alter a code.

## First design and its cost

The first bench stopped the transient once a cycle in the control section to read the sense amplifiers and alter the code and vtile sources.

- Seen: 185 cycles took 770 CPU seconds (tt, tclk 2.5 ns, nominal), and the six nominal runs took 468 to 1264 CPU seconds each, about eight CPU hours for the 36 runs of the rows.
- Cause: each altered source sets the circuit up again and each stop restarts the time step from a small value, so a simulated nanosecond cost about 1.6 CPU seconds, four times a plain transient of one line.

## The run as built

A run has four parts.

- The tap table takes about 23 cycles at 2.5 ns and 31 at 1.25 ns. The codes go to len 8 with fine 255, then fine 128 with the reference line at threshold 2, then fine 255 with the reference line at threshold 4 and vtile 5% low, then fine 0, then len 0. The crossing times at the nine tap nodes give every length's delay at fine 0, 128 and 255, the delay each threshold code adds and the line's supply sensitivity. The first segment gives line_longest and the last line_shortest.
- At the one stop the bench reads the table, estimates the lock of each search and the first droop of the ramps, sets them on constant inputs of the controller with `alter`, and resumes. The circuit's state and the sample's mismatch are kept.
- The searches are the lock, the trim (a binary search as before) and the relock at thresholds 2 and 4. A lock search starts a few codes below the table's estimate and steps upward with a step that doubles on every early pair. It steps down the same way on a late pair before any early one, and halves the last step once a late pair follows an early one. The first lock is then checked at the top code of the next shorter length, which must read early, so the lock is the one the DLL's own search from the shortest length finds. A relock at the same length starts the estimated drop below the lock found, and a relock that runs the fine code out halves the whole fine range of the next shorter length.
- At each threshold the droop rises 0.1% a launch at fine lock+1, lock and lock-1, and every launch is read. The first ramp starts from the estimate and the next two 0.2% below the trip before. At ss_1v71_125c a 30% droop follows. The run ends at the shortest code once more.

Two timing rules set the cost of a decision.

- The controller reads late just before the rising edge that starts the next evaluation, because a reading near the trip can take most of a period to settle (doc/notes/detector-sense-reading.md). A reading belongs to the launch two edges back.
- Codes change on a rising edge, so that launch is mixed. In a single-line deck at ss_1v71_125c a step of the whole fine code still left 14 ps one period later and under 1 ps two periods later, so with tclk 1.25 ns the first decision after a threshold or length change skips one more launch.

A decision therefore takes three cycles when the first launch of the pair reads late and four when it reads early. The time step is limited to a fiftieth of the period.

## Results

Nominal runs of the bench as committed, one signoff run each in build/detector2/final_CORNER_TCLK (tt with 2.5 ns in build/detector2/steps50_tt_2.5), three at a time on a machine that carried five to seven other runs. The cycles count from the first clock edge to the end of the run.

| Corner | tclk | Lock | trip_pct | trip5_pct | shortest_ns | longest_ns | droop30_late | Cycles | CPU s |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 1.25 ns | len 2, fine 122 | 2.613 | 4.611 | 0.774 | 5.129 | | 182 | 366 |
| tt | 2.5 ns | len 4, fine 254 | 2.259 | 4.458 | 0.783 | 5.150 | | 166 | 398 |
| ss_1v71_125c | 1.25 ns | len 1, fine 58 | 3.061 | 4.760 | 1.078 | 7.491 | 0 | 265 | 629 |
| ss_1v71_125c | 2.5 ns | len 3, fine 172 | 2.958 | 5.208 | 1.118 | 7.600 | 1 | 171 | 429 |
| ff_1v89_m40c | 1.25 ns | len 3, fine 166 | 2.766 | 4.915 | 0.557 | 3.645 | | 168 | 535 |
| ff_1v89_m40c | 2.5 ns | len 6, fine 209 | 2.110 | 4.860 | 0.556 | 3.667 | | 184 | 629 |

Every trip lies inside its window and both line delays meet their limits. The 30% droop still reads early on one launch at ss_1v71_125c with tclk 1.25 ns (doc/notes/dline-large-droop.md). At ss_1v71_125c most figures agree with the first bench's, whose time step was 25 ps. At 1.25 ns both give 3.06% at 2.5%, and at 2.5 ns both give 5.21% at 5% and 2.76% at lock+1 and lock. The 5% trip at 1.25 ns came out 4.76% against 4.41%.

The time step matters. The same bench at thirty steps a period gave trips 0.2 to 0.3 points lower at 2.5% (1.959% against 2.259% at tt with 2.5 ns, 2.708% against 2.958% at ss_1v71_125c) and moved the trim by up to 8 codes, so the bench takes fifty. Whether fifty has converged at 2.5 ns, where it is a 50 ps step, is not shown yet.

A simulated nanosecond cost 0.9 to 2.4 CPU seconds in these runs, against 1.6 to 2.7 for the first bench, while a run simulates about as long as before (210 to 470 ns), because each decision now waits for readings at the end of the cycle. An earlier version of this bench took 171 CPU seconds for 317 ns at tt with 2.5 ns and thirty steps a period on a quieter machine, about 0.47 CPU second a nanosecond after some 22 seconds of set-up, so the runs above would take roughly 3.5 to 5 CPU minutes on an idle machine.

Two mismatch samples at tt with 1.25 ns (build/detector2/samples50_tt_1.25, seeds 1 and 2, two runs side by side) took 520 and 404 CPU seconds. The shortest code read at the end of each run matched the table's reading within 0.03 ps, while the samples' shortest delays (0.798 and 0.780 ns) differ from the nominal 0.774 ns by 24 and 6 ps, so the sample's mismatch held through the stop and the searches.

| Sample | Lock | Trim | trip_pct | trip5_pct | shortest_ns | longest_ns |
| --- | --- | --- | --- | --- | --- | --- |
| 1 | len 2, fine 104 | 31 | 4.013 | 6.212 | 0.798 | 5.107 |
| 2 | len 2, fine 106 | 31 | 2.663 | 4.611 | 0.780 | 5.085 |

Both samples push the trim to the top of its range, where the nominal runs sat at 10 to 14. In sample 1 even code 31 leaves the detect line early at the lock, so its trip lies 1.5 points high and misses both windows. The trim range, not the threshold loads, sets that miss. An earlier pair of the same samples at thirty steps a period gave trims of 31 and 30 and the same miss.

## What is left

The bench does not reach two CPU minutes a run. A run is still 166 to 265 cycles of a circuit that costs about 0.5 CPU second a nanosecond at tt on an idle machine and more at ff_1v89_m40c. The table's estimates miss the lock by up to 40 codes at ss_1v71_125c, where a search then takes ten decisions or more. Further cuts we see:

- an estimate that includes the tap's own load and the sense amplifier's decision time, which the table does not yet measure;
- reading only the slower edge of the pair where the table shows which edge it is, one cycle less for every early decision;
- a trim estimate from the table, with a trim segment in it, in place of the five-step binary search.

The shortest code read at the end of the run matched the table's reading within 4.4 ps in all six nominal runs at fifty steps a period. At thirty steps the run at ff_1v89_m40c with 2.5 ns read 25 ps more at the end on one launch direction, so the bench prints this figure (sample_drift_ps) and does not stop on it.
