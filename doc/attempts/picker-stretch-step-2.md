# Stretch step with mismatch, attempt 2: phase averaging and a wider combiner

## Change

On top of attempt 1, kit poly resistors (sky130_fd_pr__res_xhigh_po_0p35, l = 1.4 um, about 8 kohm) were placed between the first stages of neighbouring phases in wale_vco. Each edge is pulled towards its two neighbours, which cancels most of an error that alternates from phase to phase.

The remaining error then had a visible share from the picker's own path, so in a second step the phase gates, the combiner tree and the output stage of wale_picker were made twice as wide.

## Run and figure

The 800 MHz deck of the picker bench at ff_1v89_m40c, mismatch sample 2 (seed 2), with all phases recorded.

| Figure | Attempt 1 | Resistors | Resistors and wider combiner |
| --- | --- | --- | --- |
| Worst step between neighbouring phases at the picker inputs (points) | 2.08 | 1.23 | 1.21 |
| Worst stretched period at clk_tile (points) | 2.61 | 1.93 | 1.63 |

The sample still missed the limit. Neither change was kept (see attempt 3 for the nominal runs that removed them).
