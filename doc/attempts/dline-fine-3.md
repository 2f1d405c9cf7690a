# Fine DAC step, attempt 3: pairs at the length of bit 4

## Starting point

In attempt 2 the l=0.15 pairs gained about 10% against the longer units at ss_1v71_125c, and every carry stepped back by up to 0.22%.

## Change

The pairs of bits 0 to 3 were moved to the length of bit 4's unit in every segment, with their width differences set in sixteenths of that unit's effective width. Bits 5 to 7 stayed copies of the second unit at about twice the length.

## Run and figure

A scratch deck built from the line deck's delay cases (codes around each carry at len 0, 2 and 6, ss_1v71_125c, nominal), not a project bench.

| Figure at ss_1v71_125c | Attempt 2 | Attempt 3 |
| --- | --- | --- |
| Carry into 16, len 6 | -0.20% | 0.11 to 0.13% |
| Carry into 32, len 6 | -0.15% | 0.26% |
| Carry into 32, len 0 | not run | 0.56 to 0.64% |

Bits 0 to 4 now tracked each other, but the longer unit of bits 5 to 7 gained 7 to 11% against bit 4, so the carries from 32 up grew to 1.5 to 4 steps. Every bit of a segment must share one length. Segments 1 to 8 can afford that with minimum-width copies, while segment 0 cannot without slowing len 0.
