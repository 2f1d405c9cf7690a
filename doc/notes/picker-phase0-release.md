# Phase 0 released late at ss

With keepers added to every select stage, a short synchronizer deck at ss_1v71_125c (the picker and output buffer at 800 MHz, phases from kit inverters) gave a first stretched period of 1.075 and a second of 1.126 of nominal, where both should be 1.100. The phase 0 gate dipped to 0.36 V just after ph0 rose.

Phase 0 was released by a chain. sel1 rises after ph1 falls and clears sel0 through the slave of stage 0, the stretch inverter follows, and only then does pick0 fall. The chain took 400 ps (200 ps for sel0, then 100 ps each for stretch and pick0), but the whole window from ph1 falling to ph0 rising is 0.4T (500 ps), and sel1 itself uses 190 ps of it. pick0 was still at 1.7 V when ph0 rose, so phase 0 passed part of a pulse, which precharged the first NAND level and brought the phase 1 edge 31 ps early. The extra load of the keepers on sel took the last of the margin that the first design had.

We made two changes:

- pick0 is a three-input NOR of the stage 0 select complement (from its keeper inverter), sel1 and the gate flop, so sel1 releases phase 0 directly.
- The clearing devices in every slave are 1.26 um instead of 0.84 um.

In the same deck pick0 now falls 132 ps before ph0 rises, the phase 0 gate stays above 1.67 V, and every stretched period is 1.099 to 1.101 of nominal.
