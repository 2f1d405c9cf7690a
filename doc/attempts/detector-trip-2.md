# Detector trip, attempt 2

Change: threshold loads 1.27 times larger on every segment and 1.52 times on segments 1 and 2 (commit 993ca70).

Runs: detector bench, nominal models, one run each, run folders build/detector/tt125, ss125, tt25, ff125, ff25 and ss25.

| Corner | tclk | Lock | trip_pct | trip5_pct | CPU |
| --- | --- | --- | --- | --- | --- |
| tt | 1.25 ns | len 2 | 2.56% | 4.91% | 468 s |
| tt | 2.5 ns | len 4 | 2.26% | 5.11% | 908 s |
| ss_1v71_125c | 1.25 ns | len 1, then len 0 at the thresholds | 1.86% | 4.81% | 519 s |
| ss_1v71_125c | 2.5 ns | len 3 | 3.76% | 5.81% | 971 s |
| ff_1v89_m40c | 1.25 ns | len 3 | 3.07% | 5.62% | 724 s |
| ff_1v89_m40c | 2.5 ns | len 6 | 2.86% | 5.81% | 1264 s |

ss_1v71_125c at 2.5 ns misses the specification's 3.5% (3.66 to 3.76% over the three fine codes). The trips spread over a factor of two between ss at 1.25 ns, which locks at len 0, and ss at 2.5 ns, which locks at len 3, so the threshold share against the supply sensitivity depends on the length at ss more than at tt, where the loads were calibrated.
