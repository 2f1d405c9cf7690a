# Detector bench run time, attempt 1: paired ramps from the trip's lower bound

## Starting point

At tt with tclk 1.25 ns the bench took 192 ph0 cycles and 361 CPU s (build/det_tt_125_profile). The six ramps and two sensitivity probes took 110 of the cycles. Each ramp started 0.35 to 0.53 points below the trip expected and rose at 0.05 points a period. Line A took the fine offset +k and line B -k, so their trips on one ramp lay about 0.15 points apart, and a ramp whose start read late too soon began again 0.5 points lower.

## Change

Both lines take the same fine offset on a ramp, so their trips come together. The first late launch of a ramp bounds the trip from above and the older of the two edges' last early launches bounds it from below. The ramps at one code either side of lock start 0.2 points below that lower bound, moved by the fine step over the measured sensitivity, and a retry drops 0.4 points.

## Run and figures

tt, tclk 1.25 ns, nominal models, build/det_tt_125_ramps, with six to eight other simulations on the machine.

| Phase | Cycles before | Cycles after | CPU s before | CPU s after |
| --- | --- | --- | --- | --- |
| Start | 13.0 | 13.0 | 23.9 | 29.3 |
| Lock at code 2 | 44.3 | 44.3 | 67.5 | 78.3 |
| Ramps at code 2 | 48.1 | 44.0 | 101.8 | 74.7 |
| Lock at code 4 | 26.9 | 31.0 | 53.3 | 53.1 |
| Ramps at code 4 | 61.4 | 41.4 | 114.0 | 69.7 |
| Whole run | 192 | 172 | 361 | 305 |

Every ramp put the lower bound exactly 0.2 points below the reading, since the edge that reads late first reads only every fourth period. A reading is therefore the top of a bracket 0.2 points wide, and a change of the ramp's start moves it anywhere in that bracket. At lock the readings were 2.268 / 2.319% (A / B) both before and after. At the code below lock, line A read 2.403% against 2.247% before, with its bracket from 2.203% now and, by the same 0.2-point width, from about 2.05% before, so the two overlap.

The change was kept.
