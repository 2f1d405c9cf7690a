# Detector trip, attempt 1

Change: threshold loads sized from the line's own slowing under droop at tt, segment by segment (commit 220645c).

Runs: detector bench, nominal models, one run each in build/detector/tt25, ff125 and tt125 (those folders were reused by later runs).

| Corner | tclk | trip_pct (worst of fine lock and one step either side) | trip5_pct |
| --- | --- | --- | --- |
| tt | 2.5 ns | 2.01% | 4.31% |
| ff_1v89_m40c | 1.25 ns | 2.02% | 4.12% |
| tt | 1.25 ns | 1.91% | 3.5 to 3.9%, the bench stopped on a ramp that started above the trip |

The trips sat 0.3 to 0.6 points below the settings, lowest at len 2. ss_1v71_125c was not run with this sizing.
