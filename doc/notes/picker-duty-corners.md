# Short low pulse at ss

Over eight mismatch samples of the picker bench at ss_1v71_125c, the shortest pulse at clk_tile was 44.32% of the period in sample 5, below the 45% limit. It was the low half of the nominal periods at 800 MHz, so phase 0 stayed high for 55.7% of the period. In that sample ph0 itself was high for 51.2% at the ring, clk_pick for 54.9% and clk_tile for 55.7%. Without mismatch the same run gave 49.8%, 51.8% and 52.2%.

The picker already lengthened the high half by 2 points at ss without mismatch, against 0.7 at tt and -0.2 at ff_1v89_m40c. A falling edge of clk_pick goes through two nfet stacks and two pfet stacks in series in the combiner, while a rising edge meets one nfet stack, and the stacks slow down most at ss. Mismatch in the phase 0 path and in the ring then added 3.5 points in sample 5.

The series pfets of the last NOR, which pull pick_n up and end each high pulse, went from 1.26 to 1.5 um. This part of the path is common to all ten phases, so it moves no phase step. Without mismatch clk_tile is now high for 50.9% of the period at ss and 48.1% at ff at 800 MHz, and the shortest pulses are 49.1% at ss and 47.9% at ff, against 47.8% and 48.8% before. 1.89 um was also tried. It gave the same shortest pulse at ss, 49.1%, but 46.8% at ff, where clk_tile was then high for only 47.0% of the period.
