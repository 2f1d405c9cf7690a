# Time step of the picker bench

The picker bench first ran at 50 time points a cycle. At tt that gave a stretch error of 0.54 and 0.56 points at 800 and 400 MHz against 0.30 and 0.19 at 100 points, and the nominal periods at clk_tile alternated between 1.0026 and 0.9994 of the mean, so the bench went to 100 points a cycle in the ring search as well as the runs. A run then took 3.1 to 4.1 CPU minutes in the clean-clone CI run of commit 6281826, against 1.5 in the plan's CI budget.

The bench now runs at 75 points a cycle at 800 MHz and keeps 100 at 400 MHz. A nominal run at tt with the same decks at a quarter of each step (300 and 400 points a cycle) gave these figures beside it and beside the bench as it was:

| Figure | 75 / 100 points | 300 / 400 points | 100 / 100 points, before |
| --- | --- | --- | --- |
| Stretch error at 800 / 400 MHz (points) | 0.60 / 0.18 | 0.65 / 0.16 | 0.60 / 0.15 |
| Shortest pulse at 800 / 400 MHz (%) | 49.02 / 49.68 | 49.04 / 49.66 | 49.04 / 49.65 |
| Irregular periods | 0 | 0 | 0 |
| Second request flop settle at 800 MHz (ps) | 222.5 | 219.5 | 221.4 |
| Worst latency at clk_pick (cycles) | 1.596 | 1.595 | 1.596 |
| CPU time of the run (minutes) | 2.29 | 6.61 | 2.85 |

Against the quarter step the stretch error moved by 0.05 points at 800 MHz and 0.03 at 400 MHz, and the shortest pulse by 0.02 points. The row takes the worse of the two frequencies, 0.60 against 0.65 points, which comes from the first stretched period of the first turn at 800 MHz in all three runs. The bench now and the bench as it was ran side by side on the machine, so their CPU times compare. At ff_1v89_m40c the same pair gave 1.12 / 0.21 points of stretch error against 1.11 / 0.15 before, shortest pulses of 48.00 / 49.37% against 48.04 / 49.35%, and 2.23 CPU minutes against 2.42.

The picker's and output buffer's edges do not slow down with the ring, so a step that is a fixed share of the cycle is coarser on them at 400 MHz. At 75 points a cycle the stretched periods at 400 MHz scattered by about 0.2 points and the stretch error there read 0.23, against 0.16 at 300 points. At 60 points a cycle at 800 MHz the stretch error there read 0.51, and the run took 2.25 CPU minutes against 2.29 at 75, because each time point takes more Newton iterations as the step grows (4.7 a point at 75 against 4.3 at 100 in the first 12 cycles at ff_1v89_m40c). Setting abstol to 1e-10 or vntol to 10 uV changed the iteration count of those 12 cycles by 2% at most.

Two changes cut time points without touching the step. The timed controls of the run deck are B-source ramps instead of PWL sources. Each PWL corner is a breakpoint, after which ngspice cuts the step to a tenth and builds it up again, and at 100 points a cycle the corners added about 236 time points to the 3,680 that the step sets in the 800 MHz run, and 230 to the 2,240 of the 400 MHz run. A B-source pwl carries its last slope on past its last point, so each control ends on a flat segment. The search also runs both settings of a pair in one ngspice process, which saves about 1.5 s of start-up for each pair.

`.options bypass=1` took a further 30% off the runs at tt, but at ff_1v89_m40c it froze the start-up of the bias and the ring. Phase 0 ran at 570 MHz and was still speeding up 40 ns later, where the same deck without bypass ran at 810 MHz from its second cycle. The bench does not use it.

The runs, all nominal, are build/picker_tt_final, picker_tt_quarter, picker_ff_final, picker_tt_step75 (75 points at both frequencies) and picker_tt_step60, with the bench as it was in picker_tt_pair and picker_ff_pair.
