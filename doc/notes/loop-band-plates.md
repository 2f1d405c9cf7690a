# Ring speed-up from the floating band plates

## Seen

In the clean-clone signoff run the quiet run's phase error strayed 54.4 ps (tt) and 81.6 ps (ss_1v71_125c) from its mean over the eight measured cycles, against the 50 ps that the sign check needs. At tt the error rose from -3 to 63 ps in the first two cycles and then fell steadily to -42 ps. In the same run the ring ran at 797.6 MHz from 40 to 60 ns and at 800.2 MHz from 110 ns on, with vctrl within 1 mV throughout.

## Cause

We ran wale_vco and wale_bias alone at tt (band 2, vctrl 0.8896 V, 100 steps a ring cycle, 300 ns) and saved the bias nodes and the band plates. The bias and V-to-I nodes (both bias lines, ib, the control mirror and the core's gate) held to 0.1 mV from the first 10 ns. The plates of the three bands that are off rose from 0.24 V to 0.40 V over the run and were still rising, while the ring went from 797.3 to 801.5 MHz.

- An off band's plate floats between its MIM capacitor and the drain of its off switch, and the operating point leaves it near 0 V.
- The tap's swing carries the plate about 0.35 V below ground. There the switch conducts with its drain as the source, and the drain junction is forward biased, so the plate is pumped up a little on every cycle.
- Only the off switch's leakage pulls the plate down, so it settles over microseconds rather than nanoseconds.
- As the plate rises, the switch's junction capacitance falls and the ring speeds up, by about 0.5% over the first 300 ns.

In the closed runs the slow ring pulled vctrl up over the first cycles. Once the ring had sped up, the charge left on C1 was too much, and it drains only through the filter zero at 0.33 MHz, so the phase error ran down through the measured window.

## Fix

- A warm-up run of the ring alone (`benches/loop_ring.sp`, wale_vco and wale_bias with the vco bench's phase loads) runs 500 ns at the in-lock step, at the vco bench's voltage for the chosen band. It takes about 2.3 CPU minutes.
- Its last state of the ten taps, the ten tail nodes and all forty plates is set by .ic in every run of the whole deck (open loop, sign, quiet and the full run).
- Continued from that state, the ring alone moved 0.04% over 220 ns (802.12 to 802.46 MHz) at tt, against 0.5% from the operating point. The ring in the top's open-loop run gave 805.45 MHz both carried to its limit and in its last window, where it had given 803.29 and 803.19 MHz before.

With the warm-up the quiet run's phase error stayed within 12.5 ps (tt), 16.1 ps (ss_1v71_125c) and 6.4 ps (ff_1v89_m40c) of its mean over the eight measured cycles (loop bench, whole transistor deck).

The plates still rise slowly after 500 ns, so a chip that has run for a millisecond has its ring a little faster than these runs show. That shift is taken up by vctrl and is inside the band margin.
