# Stretch step with mismatch, attempt 1: cross-coupled phase buffers

## Starting point

With mismatch, the picker bench missed the 1.5-point stretch step limit. The worst stretched period was 2.72 points from 1.1 of nominal in ff_1v89_m40c sample 2 and 1.77 points in sample 1, and 3.01 points in tt sample 2. The nominal runs were between 0.39 and 0.74 points.

Recording all ten phases in the 800 MHz run of ff_1v89_m40c sample 2 showed that most of the error is already at the picker inputs. The worst step between neighbouring phases there was 2.87 points, alternating in sign from phase to phase. At the differential crossings of the ring taps (tap k against tap k+5) the worst step was under 1 point in tt sample 2, while the single-ended taps crossing mid-rail were 2 points apart between odd and even phases. The single-ended first stage of each phase buffer follows the slope of one tap, and that differs between the two outputs of a stage.

## Change

Weak inverters (0.42/0.3 um) were placed back to back between the first stages of phases k and k+5 in wale_vco, so that each phase edge follows the crossing of the two complementary taps.

## Run and figure

The 800 MHz deck of the picker bench at ff_1v89_m40c, mismatch sample 2 (seed 2), with all phases recorded.

| Figure | Before | After |
| --- | --- | --- |
| Worst step between neighbouring phases at the picker inputs (points) | 2.87 | 2.08 |
| Worst stretched period at clk_tile, distance from 1.1 of nominal (points) | 3.18 | 2.61 |

The change was kept, but it is not enough on its own.
