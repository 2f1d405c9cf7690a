# Detector bench run time, attempt 2: reference grids and an earlier probe

## Starting point

After attempt 1 the run at tt with tclk 1.25 ns took 172 ph0 cycles and 305 CPU s (build/det_tt_125_ramps). Each track of the DLL waited for a turn in which line A launches just after its threshold goes in, which the single grid of five-period turns gives every ten periods. The locks took 44 and 31 cycles, four to ten of them spent waiting. The sensitivity probe at code 2 sat at 1.38%, well below the trips near 2.3%, so the ramp after it started 0.53 points below them.

## Change

The reference clock is one of five grids of turns, each starting a period after the one before, and the bench picks at each track the grid whose next suitable turn comes first, so a track starts within two periods. The probe sits at the trip expected (with a sensitivity of 1.6 before one is measured), since its delays serve as well above the trip as below it, and the ramp after it starts 0.3 points below the trip expected instead of 0.35. A ramp is read each period once its trip is near.

## Run and figures

tt, tclk 1.25 ns, nominal models, build/det_tt_125_grid, on a machine running eight simulations on its eight cores.

| Phase | Cycles before | Cycles after | CPU s before | CPU s after |
| --- | --- | --- | --- | --- |
| Start | 13.0 | 13.0 | 29.3 | 35.3 |
| Lock at code 2 | 44.3 | 32.3 | 78.3 | 64.8 |
| Ramps at code 2 | 44.0 | 40.3 | 74.7 | 82.4 |
| Lock at code 4 | 31.0 | 21.7 | 53.1 | 46.2 |
| Ramps at code 4 | 41.4 | 44.9 | 69.7 | 96.9 |
| Whole run | 172 | 150 | 305 | 326 |

The cycles fell by 13%, but a cycle cost 2.2 CPU s on the full machine against 1.8 s before, so the CPU time rose. The lock landed one code lower (98 on both lines, where it had landed on 99), the other side of the DLL's dither, and its readings of 2.234 / 2.285% (A / B) lie in the 0.2-point brackets of the readings at 99 before. The ramps at code 4 lost the cycles gained where a ramp one code off lock read late within its first two launches and started again 0.4 points lower.

The change was kept.

## Later changes

A reload after both lines' first windows is now made from one code off and keeps the order of turns, so it costs no window. A ramp one code off lock starts so that each line's second launch at its new codes comes 0.1 points below the lower bound of the trip at lock, moved down by the fine step for a longer code and left for a shorter one. The run at tt with tclk 1.25 ns then took 155 cycles and 251 CPU s (build/det_tt_125_fast2): 13.0 cycles to start, 30.3 and 25.9 to lock, 41.1 and 47.0 for the ramps.
