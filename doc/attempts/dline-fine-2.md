# Fine DAC step, attempt 2: pairs at minimum length under two unit lengths

## Starting point

Attempt 1 made the upper bits binary but slowed the line by about 18%.

## Change

Bits 0 to 3 went back to pairs at l=0.15. Bit 4 became one minimum-width unit at the length that carries 16 steps, and bits 5 to 7 became 1, 2 and 4 copies of a second unit of twice that charge at about twice the length. A scratch run showed bits 5 to 7 losing up to 5% of their share against bit 4 at len 0, because their channel charge flowed through one code buffer each, so the buffers of bits 5 to 7 were made 2, 4 and 8 copies. The pair widths were then scaled bit by bit from the measured shares.

## Run and figure

The line deck at tt (build/line_tt_p5) and its delay cases at ss_1v71_125c (build/line_ss_1v71_125c_p5, stopped after the delay cases).

| Figure | Before (tt) | tt | ss_1v71_125c |
| --- | --- | --- | --- |
| Largest step, len 2 / len 6 | 0.39 / 0.31% | 0.26 / 0.28% | 0.24 / 0.22% |
| Smallest step, len 2 / len 6 | 0.12 / 0.08% | 0.03 / 0.02% | -0.20 / -0.22% |
| Span at len 6 | 42.4% | 43.1% | 44.0% |
| len 0 at fine 0 | 0.887 ns | 0.869 ns | 1.136 ns |

At tt the carries lay within 0.07% and the largest steps were bit 3's, which came out 8% heavy. At ss_1v71_125c the l=0.15 pairs gained about 10% against the longer units, so every carry from 16 up stepped back by up to 0.22%. Devices of different lengths do not track over the corners, so the pairs must share the units' length.
