# Loop bench run time

## Seen

The loop bench took 44.0, 38.3 and 68.9 CPU minutes at tt, ss_1v71_125c and ff_1v89_m40c in the clean-clone CI run of commit 6281826, against 40, and 46 minutes of wall time at ff, the longest path of CI. The sign and quiet runs of the whole deck took 28.3 and 26.1 of the CPU minutes at ff.

## Cause

- Over the first 50 ns of the quiet run at ff the deck takes 6.8 Newton iterations a time point against 4.7 at tt, and device evaluation takes 84% of the run (build/scratch/diag/base). With both lines' clocks tied low in a scratch copy of the top the count fell to 5.4, so the edges running down the two lines at ff cost the most. No node that rings or hovers was found (doc/attempts/loop-cpu-1.md).
- The sign run waited for the settling run, which it does not need.
- The closed runs' operating point at ff fell back to gmin stepping (doc/notes/loop-seed-outputs.md).

## Fix

- The sign run starts as soon as the open-loop run ends, beside the settling run, and the quiet run starts when the settling run ends.
- The seed of the closed runs' operating point takes the top's outputs and the tile load.
- Device bypass halved the run time but moved the ring by 9%, so it was not taken.

## Result

On commit 542f69f, one corner at a time beside other benches, the bench took 35.4, 32.9 and 65.5 CPU minutes at tt, ss_1v71_125c and ff_1v89_m40c (build/loop_tt_lead3, loop_ss_lead3, loop_ff_lead3), in 20, 19 and 37 minutes of wall time. The sign and quiet runs took 27.0 and 25.0 CPU minutes at ff, the quiet run with its third lead cycle. In the clean-clone CI run of commit 00ef6e5 the same bench took 24.3, 21.4 and 35.6 CPU minutes, and 22.8 minutes of wall time at ff. CPU time here moves by up to a factor of two with the host's load, so ff is within 40 only on a quiet machine, and its run is still the longest path of CI.
