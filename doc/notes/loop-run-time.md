# Loop bench run time

## Seen

The loop bench took 44.5, 42.2 and 65.2 CPU minutes at tt, ss_1v71_125c and ff_1v89_m40c in the clean-clone CI run of commit 4583ceb, against 40. At ff its open-loop run took 13.3 minutes against 4.5 at tt. Run again at ff (build/loop_ff_base), the open-loop run took 16.5 minutes, of which about 12 went on its operating point: dynamic and true gmin stepping both failed, and source stepping ran twice.

## Cause

- The open-loop run had no seed, and it started the ring from the warm-up run's last state and both lines' launch nodes, which are dynamic while ph0 is low, from wherever the operating point left them. With the ring from a split pair of taps instead, the operating point at ff still failed both gmin steppings and took over three minutes.
- The whole deck needs more Newton iterations a time point at ff than at tt. Over the first 45 ns of the quiet run it took 6.9 a point at ff against 4.7 at tt, with some 6% of the points rejected at both, and 378 CPU seconds against 185 (build/scratch/rus_ff, rus_tt).

## Fix

- The launch nodes start low by `.ic`, and the open-loop run at ff then reaches its operating point by dynamic gmin stepping in under a minute (build/scratch/open_ff).
- The ring warm-up is gone with the band plate holders.
- The whole deck runs at 50 steps a ring cycle instead of 75. Side by side at tt (build/loop_tt_s75 at 75, build/loop_tt_s50 at 50) every row held. The spur went from -76 to -52 dBc, the period deviation from 1.12 to 4.09 ps, the step error from 2.78 to 3.12%, and the power stayed at 5.45 mW.

## Result

The bench took 52.1 CPU minutes at tt at 75 steps and 43.5 at 50. With the three corners run side by side with other benches, it took 44.7, 41.6 and 77.1 minutes at tt, ss_1v71_125c and ff_1v89_m40c (build/loop_tt_final, loop_ss_final, loop_ff_final), where the open-loop run at ff took 6.3 minutes and the sign and quiet runs 33.8 and 29.5. It still misses its budget of 40 at every corner.
