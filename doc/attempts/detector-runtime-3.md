# Detector bench run time, attempt 3: 35 time points a period

## Starting point

A ph0 cycle costs 1.5 to 2.5 CPU s at 50 time points a period, and 150 to 175 cycles a run leave a run at tt with tclk 1.25 ns near 300 CPU s. A straight 12-period run of the bench's deck took 871 time points and 3692 Newton iterations at 50 points a period, 585 points and 2985 iterations at 25, and 529 points and 3147 iterations with no limit on the step (build/det_exp), so a coarser step saves up to a fifth of the iterations.

## Change

The maximum step was set to a 35th of the period instead of a 50th, with the bench otherwise as in attempt 2.

## Run and figures

tt, tclk 1.25 ns, nominal models, build/det_tt_125_grid35, side by side with build/det_tt_125_grid at 50 points. The run was stopped after the ramps at code 2.

| Figure | 50 points | 35 points |
| --- | --- | --- |
| Lock at code 2, lines A / B | (1, 98) / (1, 98) | (1, 92) / (1, 93) |
| Windows to land | 6 | 14 |
| Trip at lock, A / B | 2.234 / 2.285% | 2.404 / 2.454% |
| Trip one code shorter, A / B | 2.322 / 2.373% | 2.469 / 2.320% |
| Trip one code longer, A / B | 2.153 / 2.203% | 2.120 / 2.170% |

The coarser step moved the lock by five to six codes, about 0.8% of the delay, and the trip at lock by 0.17 points, past the 0.2-point bracket of the reading at 50 points. The start estimate lay eight to nine codes above the lock, and the DLL took eight more windows to land than at 50 points. The step stays at 50 points a period.
