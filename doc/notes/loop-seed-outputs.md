# Seed of the closed runs' operating point

## Seen

The sign and quiet runs of the loop bench are seeded with the open-loop run's solution, which spared them the long gmin stepping at tt (37 iterations for the operating point). At ff_1v89_m40c they still fell back to dynamic gmin stepping, some 1150 iterations and 46 to 50 CPU seconds a run. The open-loop deck seeded with its own solution did the same (1210 iterations, build/scratch/op_self), so the seed itself was short.

## Cause

The seed took only the nodes inside the top (names beginning `xtop.`). The top's outputs (ref_clk, fb_clk, clk_tile, wide, seen_a, seen_b, stretch) are named at the bench's level, as are the tile load's nodes, so they started at zero against a solution that holds most of them high or at a rail. At tt the direct Newton iteration recovered from that within its limit, and at ff it did not.

## Fix

The seed also takes the tile load's nodes and the top's outputs. Nets driven by a source stay out, because KLU takes no `.nodeset` on a node whose matrix entry does not exist (the first try with every node ended with that error, build/scratch/op_all).

## Result

The open-loop deck at ff_1v89_m40c seeded so reached its operating point in 7 iterations and 3 CPU seconds, against 1173 iterations and 46 seconds (build/scratch/op_all, op_self). Each closed run at ff saves about a CPU minute.
