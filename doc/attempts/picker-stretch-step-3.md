# Stretch step with mismatch, attempt 3: stronger averaging

## Change

The averaging resistors of attempt 2 were halved to about 4 kohm (l = 0.7 um), with the wider combiner kept.

At ff_1v89_m40c sample 2 this gave a worst stretched period of 1.47 points. At tt sample 2 the operating point of the same netlist ended with internal resistor nodes at 9.7 V and -5 V and the ring stopped. The voltage coefficient in the kit's resistor model makes the body resistance negative above about 20 V across it, which a Newton step can reach, and this is the likely cause. The resistors were therefore replaced by always-on pass gates (an nfet and a pfet in parallel) in the same place.

## Run and figure

The 800 MHz deck of the picker bench at ff_1v89_m40c and tt, mismatch sample 2 (seed 2), with all phases recorded.

| Averaging | ff sample 2, phases (points) | ff sample 2, clk_tile (points) | tt sample 2, clk_tile (points) |
| --- | --- | --- | --- |
| Resistors, 4 kohm | 1.07 | 1.47 | no operating point |
| Pass gates, 0.42/0.3 um | 1.69 | 1.59 | 1.35 |
| Pass gates, 1.0/0.15 um | 1.82 | 1.69 | 1.15 |

Sample 2 at ff still missed the limit with every variant.

The 0.42/0.3 um pass gates and the wider combiner were then run together in the whole bench at the nominal corners. The shortest pulse fell to 44.4% at 400 MHz and 45.0% at 800 MHz at tt, and to 45.5% at ss_1v71_125c, against 48.2% and 49.6% before, and the stretch error at tt and 400 MHz rose to 0.95 points. The two changes were not run apart. Both were taken out, and only the cross-coupling of attempt 1 was kept.

The rest of the error comes from the ring stages and the second buffer stage. A fix would need larger latch and switching devices in the ring or a differential phase buffer, with a new band check on the vco bench, and a combiner resized for the duty cycle at its new width.
