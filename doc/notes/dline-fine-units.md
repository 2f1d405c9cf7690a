# Fine DAC of the detector line in unit devices

## Seen

The line deck gave the largest fine step as 0.39% of the delay at tt, at the carries into 64 and 128 (build/line_tt_base), and len 6 stepped back by up to 0.08% at ss_1v71_125c. Bits 6 and 7 were single l=0.5 devices scaled against l=0.15 singles and pairs.

## Cause

Devices of different lengths do not share charge alike over the corners. In scratch decks of the line deck's delay cases, l=0.15 pairs gained about 10% against longer units at ss_1v71_125c, so every carry stepped back by up to 0.22%. The code buffers added a second term: the varactors' channel charge flows through the code line at every edge, and with one buffer a bit, bits 5 to 7 lost up to 5% of their share against bit 4.

## Fix

In segments 1 to 8 every bit is built at one length. Bit 4 is one unit, bits 5 to 7 are 2, 4 and 8 copies of it, bits 0 to 3 are pairs at the same length, and the buffers of bits 5 to 7 are 2, 4 and 8 copies. Segment 0 keeps its l=0.15 pairs and a longer second unit, because copies of its short unit slowed len 0 from 0.887 to 1.029 ns at tt.

## Run

The line deck, nominal (build/line_tt_p8, line_ss_1v71_125c_p8, line_ff_1v89_m40c_p8), steps forward on both launches at len 0, 2, 6 and 8 at every corner. The largest step is 0.29 / 0.22 / 0.44% at tt / ss / ff and the span 30.3 to 43.4%, so the 0.18% and 43% targets are still missed (dline-targets in `signoff/pending`, three attempts in doc/attempts).
