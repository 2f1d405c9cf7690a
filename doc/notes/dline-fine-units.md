# Fine DAC of the detector line in unit devices

## Seen

The line deck at tt gave the largest fine step as 0.39% of the delay, at the carries into 64 and 128 (build/line_tt_base), and len 6 stepped back by up to 0.08% at ss_1v71_125c. Bits 6 and 7 were single l=0.5 devices scaled against l=0.15 singles and pairs.

## Cause

Devices of different lengths do not share charge alike over the corners. In scratch decks of the line deck's delay cases, l=0.15 pairs gained about 10% against longer units at ss_1v71_125c, so every carry stepped back by up to 0.22%, and a unit at twice the length of bit 4 gained 7 to 11% against it. A second term came from the code buffers. The varactors' channel charge flows through the code line at every edge, and with one buffer for every bit, bits 5 to 7 lost up to 5% of their share against bit 4 at len 0.

## Fix

In segments 1 to 8 every bit is built at one length. Bit 4 is one unit of 0.42 to 0.44 um width, bits 5 to 7 are 2, 4 and 8 copies of it, and bits 0 to 3 are pairs at the same length. The buffers of bits 5 to 7 are 2, 4 and 8 copies. Segment 0 keeps its pairs at l=0.15 and a second unit for bits 5 to 7, because copies of its short unit slowed len 0 from 0.887 to 1.029 ns at tt. The three attempts on the way are recorded as "Fine DAC step, attempt 1" to "attempt 3".

## Result

The line deck on nominal models (build/line_tt_p8, build/line_ss_1v71_125c_p8, build/line_ff_1v89_m40c_p8) gives the fine steps at len 0, 2, 6 and 8 on both launches. The largest steps sit at the carries into 16 to 128 and at bit 2's pair, and every step is positive at every length and corner.

| Corner | Largest step | Smallest step | Span, len 0 / 2 / 6 / 8 | len 0 at fine 0 |
| --- | --- | --- | --- | --- |
| tt, before | 0.39% | 0.08% | - / 39.3 / 42.4 / - % | 0.887 ns |
| tt | 0.29% | 0.10% | 31.7 / 39.2 / 42.0 / 40.3 % | 0.867 ns |
| ss_1v71_125c | 0.22% | 0.05% | 32.9 / 40.4 / 43.4 / 41.4 % | 1.134 ns |
| ff_1v89_m40c | 0.44% | 0.06% | 30.3 / 38.3 / 42.2 / 40.5 % | 0.668 ns |

The 0.18% target is not met. The pairs lose share against the units from ss_1v71_125c to ff_1v89_m40c, which moves the carries by about one step, and the falling launch's span runs 3 to 14 points above the rising one's, so its average step alone is near 0.18%. Three mismatch samples at tt, run as a scratch deck of the delay cases at len 2 and 6, kept every step positive, with the largest at 0.28 to 0.38%.
