# Stretch step with mismatch

The picker bench with mismatch gave a worst stretched period 3.01 points from 1.1 of nominal in tt sample 2, and 2.72 and 1.77 points in ff_1v89_m40c samples 2 and 1, against a limit of 1.5. The nominal runs were between 0.39 and 0.74 points.

Most of the error was at the picker inputs, and it alternated in sign from one phase to the next. The ring's differential crossings were within about 1 point, but the single-ended first stage of each phase buffer follows the slope of one tap, and with mismatch the two outputs of a stage differ in slope. The picker's own gates added a few tenths of a point.

Three attempts are recorded in doc/attempts/picker-stretch-step-1.md to -3.md:

- weak back-to-back inverters between the first buffer stages of phases k and k+5, which was kept;
- averaging between the first buffer stages of neighbouring phases, through kit resistors and then through always-on pass gates;
- phase gates, combiner and output stage of the picker at twice their width.

The averaging and the wider picker brought ff_1v89_m40c sample 2 to 1.47 to 1.69 points at 800 MHz, but together they cut the shortest pulse to 44.4% in the nominal tt run, so both were taken out.

With the cross-coupling alone, tt sample 2 went from 3.01 to 2.38 points but ff_1v89_m40c sample 1 went from 1.77 to 2.38. The added devices shift the mismatch draws of every device after them in the netlist, the picker's included, so a sample before and after the change is not the same draw. Over ten samples at the three corners, run by the bench script on each corner's header with mismatch on, the stretch error is 1.51 to 3.30 points, and the limit is missed. The rest of the error is in the ring stages and the second buffer stage, which a fix has to reach: larger latch and switching devices in the ring, or a differential phase buffer.
