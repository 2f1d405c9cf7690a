# Time step of the picker bench

The picker bench ran at 50 time points a cycle, a largest step of 25 ps at 800 MHz. A nominal run at tt with the same decks at 100 points a cycle gave a stretch error of 0.30 points at 800 MHz and 0.19 at 400 MHz, against 0.54 and 0.56 at 50 points, and a shortest pulse of 49.70% at 400 MHz against 49.28%. At 25 points a cycle the stretch error rose to 1.78 points.

At 50 points the nominal periods at clk_tile alternated between 1.0026 and 0.9994 of the mean, and the stretched ones by about 0.3 points either side of 1.1. At 100 points the nominal periods follow the ring's own slow drift instead (1.0015, 1.0013, 1.0009 and so on). Reading the 100-point table at every second point moved the stretch error by 0.03 points at most, so the error came from the integration and not from the crossings read between points.

Two cheaper settings were tried at tt. Gear of order 2 at 50 points a cycle gave 0.62 points, and trap with trtol at 1 and 25 points a cycle gave 0.43 points, at about the same CPU time as trap at 100 points.

The bench now runs at 100 points a cycle, in the ring search as well as the runs, because the ring frequency moves with the step. A nominal run at tt at 400 points a cycle gave these figures beside the bench at 100:

| Figure | 100 points a cycle | 400 points a cycle |
| --- | --- | --- |
| Stretch error at 800 / 400 MHz (points) | 0.35 / 0.14 | 0.38 / 0.16 |
| Shortest pulse at 800 / 400 MHz (%) | 49.80 / 49.81 | 49.82 / 49.77 |
| Irregular periods | 0 | 0 |
| Second request flop settle at 800 MHz (ps) | 221.5 | 219.5 |
| Worst latency at clk_pick (cycles) | 1.591 | 1.590 |
| CPU time of the run (minutes) | 1.94 | 5.94 |

To hold the CPU time, the 400 MHz run now carries one turn instead of two, and both runs start the request two cycles earlier.
