# Ring speed-up from the floating band plates

## Seen

In the clean-clone signoff run the quiet run's phase error strayed 54.4 ps (tt) and 81.6 ps (ss_1v71_125c) from its mean over the eight measured cycles, against the 50 ps that the sign check needs. At tt the ring ran at 797.6 MHz from 40 to 60 ns and at 800.2 MHz from 110 ns on, with vctrl within 1 mV throughout.

## Cause

A run of wale_vco and wale_bias alone at tt (band 2, 300 ns) held every bias node to 0.1 mV, while the plates of the three bands that are off rose from 0.24 to 0.40 V and the ring went from 797.3 to 801.5 MHz.

- An off band's plate floats between its MIM capacitor and the drain of its off switch, and the operating point leaves it near 0 V.
- The tap's swing carries the plate about 0.35 V below ground, where the drain junction is forward biased, so the plate is pumped up a little every cycle. Only the switch's leakage pulls it down.
- As the plate rises, the junction capacitance falls and the ring speeds up, by about 0.5% over the first 300 ns.

The slow ring pulled vctrl up over the first cycles, and the extra charge on C1 drained only through the filter zero, so the phase error ran down through the window.

## Fix

A warm-up run of the ring alone (`benches/loop_ring.sp`) runs 500 ns at the in-lock step, and its last state of the taps, tails and all forty plates is set by `.ic` in every run of the whole deck. Continued from that state, the ring alone moved 0.04% over 220 ns at tt. Plates held by a weak device (FL12, LM10) are the fix in the design, with the drawn ring.

## Result

The quiet run's phase error stayed within 12.5 ps (tt), 16.1 ps (ss_1v71_125c) and 6.4 ps (ff_1v89_m40c) of its mean (build/loop2).
