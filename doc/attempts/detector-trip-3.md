# Detector trip, attempt 3

Change: every threshold load scaled by 0.87 from attempt 2, which centres the spread between ss_1v71_125c at 1.25 ns and at 2.5 ns in the 1.5 to 3.5% window.

Runs: detector bench, nominal models, ss_1v71_125c only, run folders build/detector/ss125b and ss25b.

| Corner | tclk | Lock | trip_pct | trip5_pct | droop30_late | CPU |
| --- | --- | --- | --- | --- | --- | --- |
| ss_1v71_125c | 1.25 ns | len 1, len 0 at code 4 | 3.06% | 4.41% | 0 | 614 s |
| ss_1v71_125c | 2.5 ns | len 3 | 2.76% | 5.21% | 1 | 886 s |

Both ss cases now fall inside 1.5 to 3.5%. The tt and ff_1v89_m40c runs of attempt 2 (2.26 to 3.07%) were not repeated with these loads, and no mismatch sample has been run.
