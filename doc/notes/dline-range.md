# Detector line range and switched-load scaling

## Loads that do not scale with length

A fine DAC at one place along the line gives a fixed step in picoseconds. The line must lock anywhere from 1.25 to 2.5 ns at every corner, and the lvt stages we use spread about 0.67 to 1.56 times the typical delay from ff_1v89_m40c to ss_1v71_125c. At tt the line must therefore reach from about 0.75 ns to about 3.9 ns. The threshold share has the same problem, because it must be a fixed fraction of whatever delay the DLL settles on.

- Fix: every segment carries its own share of each fine, threshold and trim bit, sized to the segment's delay. A share below the smallest varactor is the difference of a pair (an nfet that turns on with the code beside a minimum pfet that turns off with it).

## Varactor overhead

- Seen: with pfet varactors at l=0.15 the line cell measured about 180 ps against about 110 ps for the bare inverter pair, so the switched-off varactors added more load than they switched.
- Cause: at minimum length the gate overlap capacitance, which does not switch, is several times the channel capacitance, which does.
- Fix: varactors at l=0.5 wherever the share allows, l=0.15 only for small shares.

The nfet varactors of the redesigned line still carry, switched off, about as much load as they switch. The first sizing, made from estimated segment delays, gave a fine span of 23% at len 0 and 35% at len 8 in a single-line calibration deck at tt (a scratch deck, not a project bench). We sized the loads twice more from the measured segment delays of that deck, which brought the span at len 8 to 43%.

## Fixed path

- Seen: with a master-slave toggle flop and a two-inverter output stage ahead of the shifter, clock to launch was 175 ps and tap to dl_out 200 ps at tt, and len 0 came to 1.2 ns.
- Fix: a true single-phase toggle flop (118 ps for a rising launch, 25 ps for a falling one) and the shifter's set device driven from the tap node itself. The fixed path is now about 0.25 ns at tt.
- Seen next: segment 0 carried the fine and trim shares of the fixed path too, which loaded its two stages so heavily that len 0 came to 0.92 ns.
- Fix: segment 0 carries the fine and trim shares of its own stages only, and the threshold share of the whole len 0 path, so the threshold still holds at len 0. The fine span at len 0 is then 24%, which covers the 17% step to len 1. len 0 is 0.75 ns at tt in the calibration deck and 0.77 ns in benches/dline.sp, where the slower of the two launch edges counts.

## Supply sensitivity along the line

- Seen: the slowing for a 2.5% droop was 3.7% at len 0, 3.6% at len 4 and 3.2% at len 8 (tt, fine 128), so the later segments have a lower sensitivity (about 1.1 against 1.45). With threshold loads in proportion to delay alone, code 2 would trip near 3.5% at len 8.
- Fix: the threshold loads of segments 5 to 8 are scaled by their measured sensitivity (0.63 of the delay-proportional size) and those of segments 1 to 4 by 0.86. In the calibration deck code 2 then adds 4.2%, 3.5% and 3.2% at len 0, 4 and 8 against 3.7%, 3.5% and 3.2% for a 2.5% droop, which puts the trip at 2.2%, 2.5% and 2.5%.

## Threshold loads against the detector bench

- Seen: with the threshold loads sized from the line deck's shares, the detector bench (nominal models) found code 2 tripping at 2.01% (tt, tclk 2.5 ns), 2.02% (ff_1v89_m40c, 1.25 ns) and 1.91% (tt, 1.25 ns, len 2), and code 4 at 4.31%, 4.12% and 3.5 to 3.9%.
- Cause, not fully separated: the trim stops at the first trim code that reads late, so the detect line can end up one trim step longer than the reference, and the shares were taken at len 4 only, while segments 1 and 2 use other devices. The trip came 0.3 to 0.5 points below the share's estimate, and more at len 2.
- Fix: threshold loads 1.27 times larger on every segment and 1.52 times on segments 1 and 2. At tt and 1.25 ns the bench then gives 2.47 to 2.56% for code 2 and 4.91 to 5.02% for code 4.
- Seen next: at ss_1v71_125c the same loads give 1.86% at 1.25 ns (len 0) and 3.76% at 2.5 ns (len 3), past the specification's 3.5%. The records are in doc/attempts/detector-trip-1.md and detector-trip-2.md.
- Fix: all threshold loads scaled by 0.87, which centres the spread between those two cases in the 1.5 to 3.5% window (attempt 3).

## Line deck at three corners

benches/dline.sp (dline_deck), schematic, nominal models, len 4 and fine 128 for the shares. These runs were made before the threshold loads were raised (commit 220645c), so the code 2 and code 4 columns are about 1.27 times lower than the line now gives. The droop shares are the slowing for a 2.5% and a 5% droop, so code 2 trips near 2.5% times its share over the 2.5% droop share.

| Corner | len 0, fine 0 (ns) | len 8, fine 255 (ns) | Step 127 to 128 | Code 2 | 2.5% droop | Code 4 | 5% droop |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 0.775 | 5.09 | 0.165% | 3.37% | 3.56% | 7.03% | 7.53% |
| ss_1v71_125c | 1.103 | 7.54 | 0.265% | 3.49% | 3.58% | 7.31% | 7.54% |
| ff_1v89_m40c | 0.553 | 3.63 | 0.088% | 3.22% | 3.28% | 6.81% | 6.98% |

The step from 127 to 128 is the carry into the top fine bit, whose weight against the seven below it moves with the corner. It misses the 0.18% target at ss_1v71_125c, where a DLL dithering across that carry moves the trip point by about 0.18 points instead of 0.12.
