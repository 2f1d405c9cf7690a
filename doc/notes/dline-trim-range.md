# Detector line trim range

The detect line is trimmed against the reference line at every ratio. The reference line sits at trim code 16, and the logic searches the detect line's five-bit code for the lowest code that reads late at the reference line's lock. The code must therefore reach either side of 16 by the whole mismatch between the two lines, each with its own toggle flop, segments, tap switches, shifter and sense amplifier. Its step must keep the residual within 0.3 points of trip. The bench and the logic count a pair of launches as late when either launch is late, so the mismatch that counts is that of the slower launch.

The line deck (benches/dline.sp) now carries a reference line beside the line under test, joined as in wale_top, and gives for lengths 0 to 4 and 6 at fine 128 the trim step, the 15 to 16 carry and the balance code.

## Seen

- Detector bench at tt with tclk 1.25 ns, mismatch seeds 1 and 2 (build/detector2/samples50_tt_1.25): the trim went to 31 in both samples, where the nominal runs sat at 10 to 14. Sample 1 tripped at 4.01% and 6.21%.
- Line deck at tt, nominal (build/dline3/deck3_tt): the trim step is 0.055 to 0.115% of the delay over lengths 0 to 6, lowest at the odd lengths because the loads sit on the even segments only. The code covers 0.9 to 1.8% either side of mid scale. The 15 to 16 carry steps back by 0.5 to 2.0 steps at every length.
- Six mismatch samples at tt, in a scratch copy of the deck's pair section run with the sample headers of signoff (fine 128, trim 16, build/dline3/scratch/s0): the slower launch of the line under test led the reference by up to 39 ps (4.4% of the delay) at length 0 and by 29 to 36 ps (1.6 to 2.2%) at lengths 2 to 4. The offset changed sign and size from one length to the next and did not fall with length.

| Sample | len 0 | len 1 | len 2 | len 3 | len 4 |
| --- | --- | --- | --- | --- | --- |
| 1 | 38.7 | 4.3 | 29.3 | 33.7 | -36.3 |
| 2 | 11.4 | 11.5 | 1.8 | 2.5 | 23.6 |
| 3 | 7.0 | 0.5 | 3.2 | 4.9 | 10.5 |
| 4 | 32.4 | 0.1 | 7.7 | 22.0 | 19.1 |
| 5 | -11.1 | 14.2 | 8.4 | -10.4 | -7.8 |
| 6 | -5.5 | 7.0 | -13.8 | 2.3 | 10.6 |

Lead in ps of the line under test over the reference at tt (positive needs more trim), slower launch.

## Cause

The range is too narrow, by a factor of three or more, and not only off centre. The straight-line balance of the nominal pair sits at 15.2 to 15.5 at lengths 0 to 3, 14.6 at length 4 and 14.4 at length 6. The bench's nominal codes of 10 to 14 come from the backward carry at 15 to 16 and from the reference lock, which reads late by up to one fine step, two trim steps.

The mismatch sits in the segments and the output path and differs between the two launch edges. In the detector runs of the wider trim below, sample 2's slower launch led by 72 ps at trim 16. Segment 1 (line3 and line4, standard devices at l=0.15) gave 49 ps of it and the tap switch, output stage and shifter 23 ps, while the flop and segment 0 gave none. Its other launch led by 43 ps.

## Wider trim, tried and withdrawn

We tried a trim with its loads on every segment (commit 08832c8). Trim bit k was a copy of fine bit k+1 of the same segment, times 1.2, 3.4, 1.75, 1.3 and 1.3 on segments 0 to 4 and 1.2 beyond, with the top bit trimmed for an upward carry and the large bits at l=0.5. The loads lengthened the line by 16 to 17% at lengths 1 and 2, so every threshold load was made 1.16 times larger, which brought the deck's shares at length 4 back to 3.91% and 7.99% (3.86% and 7.97% before).

Line deck at tt, nominal, before (build/dline3/deck3_tt) and with the wider trim (build/dline3/deck2_tt). The step is the straight line through codes 0 and 31 in percent of the reference delay, and the carry is the step from 15 to 16 in trim steps.

| Length | Step before | Step after | Carry before | Carry after | Balance before | Balance after |
| --- | --- | --- | --- | --- | --- | --- |
| 0 | 0.070% | 0.182% | -1.83 | 1.95 | 15.2 | 16.6 |
| 1 | 0.055% | 0.265% | -1.84 | 0.85 | 15.4 | 16.0 |
| 2 | 0.080% | 0.303% | -0.69 | 0.99 | 15.5 | 16.1 |
| 3 | 0.063% | 0.317% | -0.53 | 0.21 | 15.4 | 15.6 |
| 4 | 0.099% | 0.325% | -1.90 | 0.84 | 14.6 | 16.6 |
| 6 | 0.115% | 0.336% | -1.98 | 0.37 | 14.4 | 15.7 |

The shortest code went from 0.781 to 0.817 ns and the longest from 5.128 to 5.750 ns at tt. At ss_1v71_125c the step was 0.27, 0.31 and 0.38% at lengths 1 to 3, and at ff_1v89_m40c 0.30, 0.31 and 0.33% at lengths 2 to 4 (scratch deck, nominal).

Balance codes of mismatch samples on the wider trim, from each sample's offset at code 16 over the nominal step of its corner and length (scratch deck, fine 128, runs in build/dline3/scratch). The lead of the line under test is in brackets.

| tt sample | len 0 | len 1 | len 2 | len 3 | len 4 |
| --- | --- | --- | --- | --- | --- |
| 1 | 24.4 (+14 ps) | 15.6 (-1 ps) | 17.6 (+7 ps) | 8.7 (-47 ps) | 11.3 (-39 ps) |
| 2 | 12.8 (-5 ps) | 14.0 (-7 ps) | -0.6 (-78 ps) | 6.8 (-60 ps) | 9.8 (-52 ps) |
| 3 | 35.9 (+33 ps) | 12.2 (-12 ps) | 8.0 (-38 ps) | 10.2 (-37 ps) | 8.0 (-67 ps) |
| 4 | 15.0 (-2 ps) | 20.0 (+13 ps) | 22.1 (+29 ps) | 21.1 (+33 ps) | 21.2 (+44 ps) |
| 5 | 25.3 (+15 ps) | 12.4 (-12 ps) | 7.3 (-41 ps) | 8.8 (-47 ps) | 12.6 (-28 ps) |
| 6 | 26.5 (+17 ps) | 14.8 (-4 ps) | 6.9 (-43 ps) | 10.5 (-36 ps) | 12.7 (-28 ps) |

| ss_1v71_125c sample | len 1 | len 2 | len 3 |
| --- | --- | --- | --- |
| 1 | 5.1 (-51 ps) | 15.1 (-6 ps) | 5.7 (-116 ps) |
| 2 | 16.2 (+1 ps) | -1.1 (-116 ps) | 16.0 (+0 ps) |
| 3 | 11.7 (-21 ps) | 8.4 (-52 ps) | 11.6 (-50 ps) |
| 4 | 21.4 (+26 ps) | 22.8 (+46 ps) | 19.2 (+37 ps) |

Seeds 1 to 4 at tt ran before a last change of the top bit on segments 1 and 3, which moves both lines alike. Three of the 42 points fall outside the code, and the rest lie between 5 and 27. The six tt samples on the old trim spread about 14 ps at length 2 and those on the wider trim about 44 ps. The draws differ, since the netlist changed, but the difference suggests that the wider trim's own loads, many of them small devices at l=0.15, add mismatch. We have not separated this.

Detector bench as committed at b4da264 on the wider trim, one signoff run each, two side by side. The tt runs had the top bit before that last change, and the ss runs after it.

| Corner | tclk | Run | Lock | Trim | trip_pct | trip5_pct | droop30_late | CPU s | Folder |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 1.25 ns | nominal | len 1, fine 234 | 15 | 2.217 | 4.267 | | 393 | det_nominal_tt |
| tt | 2.5 ns | nominal | len 4, fine 134 | 15 | 2.808 | 5.257 | | 277 | det_nominal_tt |
| tt | 1.25 ns | sample 1 | len 1, fine 199 | 26 | 2.017 | 3.966 | | 352 | det_samples_tt_1.25 |
| tt | 1.25 ns | sample 2 | len 1, fine 208 | 31 | 3.168 | 4.867 | | 446 | det_samples_tt_1.25 |
| ss_1v71_125c | 1.25 ns | nominal | len 0, fine 223 | 17 | 2.262 | 5.762 | 0 | 429 | det_nominal_ss |
| ss_1v71_125c | 2.5 ns | nominal | len 3, fine 28 | 15 | 4.560 | 5.059 | 0 | 435 | det_nominal_ss |

The folders are under build/dline3. The nominal trim sat at 15 to 17. Sample 1 balanced at 26, but its 5% trip fell 0.03 points under 4%. Sample 2 still ran out of code, since code 30 read early and at 31 its slower launch still led by 28 ps, so it would balance near code 41. At ss_1v71_125c with 2.5 ns the longer line moved the lock to fine 28 of length 3, the relock at code 2 went to the top of length 2, and the trip came out at 4.56%, where the old line gave 2.96%. The 30% droop, which read late there before, now read early. We therefore put the trim and threshold loads back as they were (commit 7e69d36).

## What is left

Five bits cannot hold the mismatch with the step the budget allows. The residual after a bang-bang trim is up to one step, so a step of 0.3 points of trip is 0.3 times the supply sensitivity, 0.39% of the delay at S = 1.3. Five bits at that step reach 15 codes, 5.9%, above mid scale, or 4.7% with three codes to spare. Sample 2 of the detector runs needs 72 ps, 5.8% of 1.25 ns, and the scratch samples reach 116 ps (5.4%) at ss_1v71_125c, from a few samples where the rows run six at three corners and two periods. A sixth bit at a step of about 0.3% reaches 9.5% either side, which we take as the width needed. It changes the TRIM register, the logic's DLL and calibration, wale_top and the detector bench's controller.

A trim that wide adds load, and the attempt above shows that load lengthening the line enough to move the locks, the threshold shares and the 30% droop margin. The other way is less mismatch. Segment 1 and the output shifter carry most of it, with minimum devices under heavy loads, and larger devices there would move the taps and every load sized to them. Neither is done.
