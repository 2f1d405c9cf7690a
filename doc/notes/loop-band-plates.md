# Ring speed-up from the floating band plates

## Seen

The quiet run of the loop bench drifted by -1.02 and -3.93 ps a cycle at tt and ss_1v71_125c in the clean-clone CI run of commit 4583ceb, against at most 0.5, although every run of the whole deck started its ring from a 500 ns warm-up. The ring alone at tt (band 2, 0.893 V, build/scratch/none_tt) went from 799.9 MHz in its first 25 ns window to 803.1 MHz at 600 ns, and was still speeding up.

## Cause

An off band's plate floats between its MIM capacitor and its off switch's drain, and the operating point leaves it near 0 V. The tap's swing took the plate down to -0.57 V, so the drain junction conducted on every cycle and the plate charged up, held back only by the switch's leakage. As it rose the junction capacitance fell and the ring sped up, for microseconds.

## Fix

A minimum pfet across each MIM, gated by the band bit, ties an off plate to its tap and is off while its band is on. The plate then stays within the rails. The ring warm-up is gone, and the whole deck starts its ring from a split pair of taps. A pfet from the plate to vdda (l = 10 um) made the plate an AC ground and took the ring to 511 MHz (build/scratch/pup_l10_tt), and one across the MIM at l = 1 um to 653 MHz (build/scratch/ptap_l1_tt).

## Result

The ring alone held 762.51 to 762.56 MHz from 25 to 300 ns at band 2 (build/scratch/ptap_l015_tt). The holders slow it by 4.7% there and by 11% at the top of band 0, and the vco bench's band margin is 25.0, 12.8 and 33.7% at tt, ss_1v71_125c and ff_1v89_m40c (build/vco_tt_hold, vco_ss_hold, vco_ff_hold), against 23.3, 13.1 and 32.2 before. In the loop bench the quiet run, started at the settling run's offset, drifts by -0.07, +0.52 and +0.40 ps a cycle at the three corners (build/loop_tt_final, loop_ss_final, loop_ff_final), so ss_1v71_125c still misses 0.5 by the offset it starts at, 30.1 ps against the 34.6 it settles to.
