# Run time of the detector bench

The detector bench runs the DLL's lock, the trim, the relock at each threshold and six droop ramps in one transient of the two lines and their sense amplifiers. A controller written in SystemVerilog (benches/detector_control.sv, built by benches/detector.mk) runs in d_cosim beside the circuit. It reads both sense amplifiers every cycle and drives the length, fine, threshold and trim codes through DAC bridges and 1 kohm, and the droop of vtile in steps of 0.05%. The transient stops once, after the tap table, and never to alter a code. A cycle of the circuit costs 1.6 to 2.6 CPU seconds on this machine at fifty steps a period, at either period, so the cost of a run is set by its number of cycles and the machine's load.

## The run as built

A run has five parts.

- The tap table takes 23 cycles at 2.5 ns and 31 at 1.25 ns. The codes go to len 8 with fine 255, then fine 127 with the reference line at threshold 2, then fine 255 with the reference line at threshold 4 and vtile 5% low, then fine 0, then len 0. The crossing times at the nine tap nodes give every length's delay at fine 0, 127 and 255, the delay each threshold code adds and the line's supply sensitivity. The first segment gives line_longest and the last line_shortest.
- At the one stop the bench reads the table and sets the controller's constant inputs with `alter`. These are the estimated lock, the estimated drop of each threshold relock from the first lock, the trip that one code of drop gives, and whether the table can rule out a lock at the next shorter length. The circuit's state and the sample's mismatch are kept.
- The first lock reads the top code of the next shorter length first, unless the table shows it short of the period by more than a tenth of a period. When it reads late, the search steps down from there. Otherwise the search bisects a window of 32 codes centred 12 codes below the table's estimate, reads any bound of the window that the halving reached without a reading, and falls back to a stepping search outside it. The relocks bisect a window of 10 codes around the estimated drop in the same way. A lock found within 16 codes above the carry into the top fine bit reads fine 127 as well (doc/notes/detector-fine-carry.md).
- The trim is the binary search of five decisions for the lowest trim code at which the detect line reads late.
- At each threshold the droop rises 0.1% a launch at fine lock+1, lock and lock-1, and every launch is read. The first 2.5% ramp starts an eighth below the trip that the drop from the first lock gives, the first 5% ramp an eighth below the 2.5% trip scaled by the ratio of the two drops, and the next two an eighth below the trip just found. At ss_1v71_125c a 30% droop follows. The run ends at the shortest code once more.

The deck uses KLU, which took 68 CPU seconds for the table at tt with 1.25 ns against 76 for the default solver, with the same table within 0.01 ps.

## Decision timing

The controller reads late just before the rising edge that starts the next evaluation, because a reading near the trip can take most of a period to settle (doc/notes/detector-sense-reading.md). A reading belongs to the launch two edges back. Codes change on a rising edge, so that launch is mixed, and with tclk 1.25 ns the first decision after a threshold or length change skips one more launch. A decision therefore takes three or four cycles.

Reading only the slower edge does not shorten this. The reading of a launch arrives on an edge of the launch's own parity, so a decision on the slower launch changes the codes on an edge of that parity, the launch on that edge is mixed, and the next clean slower launch comes two edges later. The slower launch is always the second of the pair that follows a decision, which is where the bench decides now.

## Changes and what they saved

- The lock and relock windows replace the stepping search from a few codes below the estimate. A relock from a good drop estimate takes three or four decisions against four to six before, and the first lock took five where the estimate fell inside its window.
- The table runs short of the true delay by up to 5% of the period, so the shorter length was read after the first lock in every run. It is now read first, and only where the table cannot rule it out. At tt with 2.5 ns the lock lies at the top of len 4 while the table points at len 5, and the search no longer runs at len 5 first. A lock found there takes the relock drops and the ramp start in len 4's fine steps.
- The threshold shares at len 0 were taken after the len 0 shift and came out 42 to 88 ps too low, which put the relock estimates above the lock. They are now taken between tap delays.
- A trim estimate from the table was tried with the detect line at trim 0 in the fourth segment. It gave 16 to 17 where the search found 10 at tt (nominal), because the trim DAC is not monotonic at its 15 to 16 carry, so the table's step from 0 to 16 is not sixteen times the step of the lower bits. The binary search stays.
- The ramps start from the drop between the locks in place of the table's trip estimate, which ran 0.7 to 1.4 points high. After a late reading a launch at a level just under the trip can still read late for a few launches, which restarted the second 5% ramp in five of the six nominal runs of the first bench, so the next ramps start an eighth of the trip below it in place of 0.2%.
- The time step stays at fifty steps a period.

## Results

Nominal runs of the bench in a clean clone of commit 19394cb with wale_dline of commit a4c6944, one signoff run each in build/detector3/last_CORNER_TCLK, two at a time on a machine that carried two to six other runs (load average 2 to 9 on 8 cores). The first bench's cycles and CPU seconds come from its runs in build/detector2/final_CORNER_TCLK, three at a time with five to seven other runs, and at tt from its repeat in build/detector3/base_tt_TCLK.

| Corner | tclk | Lock | Trim | trip_pct | trip5_pct | shortest_ns | longest_ns | droop30_late | Cycles | CPU s | First bench cycles | First bench CPU s |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 1.25 ns | len 2, fine 122 | 10 | 2.413 | 4.611 | 0.774 | 5.129 | | 164 | 288 | 182 | 433 |
| tt | 2.5 ns | len 4, fine 254 | 10 | 2.309 | 4.558 | 0.783 | 5.150 | | 141 | 232 | 166 | 434 |
| ss_1v71_125c | 1.25 ns | len 1, fine 58 | 10 | 2.310 | 4.810 | 1.078 | 7.491 | 0 | 309 | 485 | 265 | 629 |
| ss_1v71_125c | 2.5 ns | len 3, fine 171 | 18 | 2.858 | 5.208 | 1.118 | 7.600 | 1 | 146 | 256 | 171 | 429 |
| ff_1v89_m40c | 1.25 ns | len 3, fine 166 | 14 | 2.667 | 4.815 | 0.557 | 3.645 | | 178 | 408 | 168 | 535 |
| ff_1v89_m40c | 2.5 ns | len 6, fine 209 | 14 | 2.160 | 4.810 | 0.556 | 3.667 | | 163 | 419 | 184 | 629 |

Every trip lies inside its window and both line delays meet their limits. The locks are those of the first bench except at ss_1v71_125c with 2.5 ns (fine 171 against 172). sample_drift_ps stayed within 0.1 ps except at ss_1v71_125c with 2.5 ns (-4.41 ps, -4.40 in the first bench).

The six runs take 1101 cycles against 1136 for the first bench. Four runs lost 18 to 25 cycles and two gained, ss_1v71_125c with 1.25 ns by 44 and ff_1v89_m40c with 1.25 ns by 10. The run of the previous commit 024dbd4 (relock window of 6 codes, first 5% ramp from the drop alone) in build/detector3/run_CORNER_TCLK took 156, 155, 311, 152, 200 and 181 cycles in the same order. The wider relock window costs one decision at tt with 1.25 ns, where the drop estimates were exact, the runs at 2.5 ns, where they missed by up to four codes, took 6 to 18 cycles fewer than at 024dbd4, and the 5% ramp from the 2.5% trip left one restart of four at ff_1v89_m40c with 1.25 ns.

- At ss_1v71_125c with 1.25 ns the table put the lock at len 1, fine 20 and the lock was at fine 58, while the window sat 12 codes below the estimate. The first lock took 16 decisions, and both relocks, at len 0, missed their estimates by about 20 codes.
- At ff_1v89_m40c the drop between the locks put the 2.5% trip at 3.64% against 2.57%, so the first ramp restarted twice.
- At the same codes the trip moved by up to 0.1 points with the ramp's start and the readings before it (fine 182 at the 5% setting at ss_1v71_125c with 1.25 ns gave 4.91% in one run and 4.81% in the other, fine 97 at ff_1v89_m40c with 1.25 ns 4.866% and 4.816%). The relock codes also moved by up to two codes with the order of the readings (fine 46 and 48 at the 5% setting at tt with 1.25 ns), which moved trip5_pct by 0.1 points.

A cycle cost 1.6 to 2.6 CPU seconds in these runs, more at ff_1v89_m40c and under the heavier load. At tt with 1.25 ns the bench took 288 CPU seconds against 433 for the first bench, of which 10% comes from fewer cycles, about 11% from KLU and the rest from a lighter load.

Mismatch samples 1 to 5 at tt with 1.25 ns ran in build/detector3/run_samples_tt_1.25 on commit 024dbd4, two at a time with two to six other runs.

| Sample | Lock | Trim | trip_pct | trip5_pct | shortest_ns | longest_ns | sample_drift_ps | Cycles | CPU s |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 1 | len 2, fine 104 | 31 | 4.063 | 6.212 | 0.798 | 5.107 | -0.03 | 258 | 443 |
| 2 | len 2, fine 106 | 31 | 2.563 | 4.661 | 0.780 | 5.085 | -0.01 | 164 | 285 |
| 3 | len 2, fine 114 | 31 | 3.064 | 4.712 | 0.778 | 5.118 | -0.15 | 236 | 412 |
| 4 | len 2, fine 114 | 26 | 2.314 | 4.412 | 0.776 | 5.080 | 0.04 | 216 | 378 |
| 5 | len 2, fine 92 | 31 | 3.512 | 5.711 | 0.795 | 5.110 | 0.24 | 222 | 385 |

Both line delays meet their limits in every sample. Four samples of five push the trim to its top code. Sample 1 trips at 4.06% and 6.21%, outside both windows, and sample 5 at 3.51%, 0.01 points past the 2.5% window. So with mismatch detector_trip fails at tt with 1.25 ns, detector_trip_5pct fails on sample 1, and line_shortest and line_longest pass. The trim range, not the bench, sets these misses.

## What is left

The bench does not reach two CPU minutes a run, nor three. A run takes 141 to 309 cycles at 1.6 to 2.6 CPU seconds a cycle, so 4 to 8 CPU minutes on this machine, and the 36 runs of the rows take three to four CPU hours. The table (23 to 31 cycles), the six ramps (about 45 to 60) and the end of the run already come to more than the 60 to 90 cycles that two to three minutes allow, so no cut in the searches alone can close the gap.

- The first 2.5% ramp needs a start that does not depend on the table's supply sensitivity, which ran 30% low at ff_1v89_m40c.
- The first lock estimate misses by 1 to 38 codes, most at ss_1v71_125c with 1.25 ns, where the relocks at len 0 miss by about 20 codes as well.
- A trim estimate needs a monotonic trim DAC, which wale_dline does not have yet.
- The table's long first segment holds for the longest code at every corner, ten cycles at 1.25 ns where tt and ff_1v89_m40c need seven or eight.
