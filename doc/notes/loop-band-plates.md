# Ring speed-up from the floating band plates

## Seen

The quiet run of the loop bench drifted by -1.02 and -3.93 ps a cycle at tt and ss_1v71_125c in the clean-clone CI run of commit 4583ceb, against at most 0.5, although every run of the whole deck started its ring from a 500 ns warm-up. A run of wale_vco and wale_bias alone at tt (band 2, vctrl 0.893 V, 75 steps a cycle, build/scratch/none_tt) went from 799.9 MHz over its first 25 ns window to 803.1 MHz at 600 ns, and was still speeding up by 2 kHz a nanosecond at the end.

## Cause

An off band's plate floats between its MIM capacitor and the drain of its off switch, and the operating point leaves it near 0 V. The tap's swing carried the plate down to -0.57 V, so the drain junction conducted on every cycle and the plate charged up, with only the switch's leakage to pull it back. As the plate rose the junction capacitance fell and the ring sped up, over microseconds.

## Fix

A minimum pfet across each MIM, with its gate on the band bit, ties an off plate to its tap and is off while the band is on. The plate then swings within the rails and no junction conducts. The ring warm-up run is gone, and the whole deck starts its ring from a split pair of taps again.

A pfet from the plate to vdda (l = 10 um) held the plate at AC ground and took the ring to 511 MHz (build/scratch/pup_l10_tt), and across the MIM at l = 1 um its channel took it to 653 MHz (build/scratch/ptap_l1_tt), so the device is of minimum size.

## Result

At band 2 the ring alone held 762.51 to 762.56 MHz from 25 to 300 ns, with the off plates between 0.21 and 1.82 V (build/scratch/ptap_l015_tt). The holders slow the ring by 4.7% at band 2 and by 11% at the top of band 0, where all forty are on, and the vco bench gives band margins of 25.0, 12.8 and 33.7% at tt, ss_1v71_125c and ff_1v89_m40c (build/vco_tt_hold, vco_ss_hold, vco_ff_hold), against 23.3, 13.1 and 32.2 before. The loop bench's quiet run at tt then drifted by 0.47 ps a cycle (build/loop_tt_hold).
