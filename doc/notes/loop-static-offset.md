# Static phase offset of the transistor loop

## Seen

The quiet run of the loop bench at tt (build/loop_tt_before, today's top, 75 steps a ring cycle) started at the model's offset of -0.04 ps. Its phase error went from -5 to 51 ps over the first three cycles and then fell from 49 to 27 ps over the eight measured cycles, 3.1 ps a cycle, while the filter took a net +0.46 fC a cycle. The loop was still pulling in, yet its spur, period deviation and power were reported.

## Causes

- The pump's net charge per PFD event at zero phase error is about -1.1 fC at tt, from the switching of the steering switches and not from current mismatch. The model took only the mismatch of the two currents over the reset delay, which gives about 0.002 fC.
- Released from its hold, the pump's replica amplifier rang for over 40 ns, and the first event after the release put about -5 fC on vctrl. The loop took some ten cycles to work off the resulting 40 ps. This was seen in a 50 ns copy of the quiet deck of build/loop_tt_after with the pump's inner nodes saved, where dump sat 58 mV below vctrl at the first event. With the hold low from the operating point, dump stayed within 10 mV of vctrl.

## Fixes

- The PFD deck runs with every error at zero at 0.6, 0.9 and 1.2 V on vctrl, pump code 4, and the model takes the charge of the last two of six events and the pump's steady current after them. At each reset the part beyond both currents over the reset delay goes onto C2. At tt the deck gives -1.33, -1.10 and -0.91 fC and 1.5 nA of leakage, and the model settles at 27.7 ps.
- The quiet run starts at that offset, and the pump runs from the operating point in both closed runs.
- The quiet run prints its drift and its net charge a cycle, and withholds spur, period deviation and power where the drift exceeds 0.5 ps a cycle.

## Results

Loop bench at tt on the top with one line pair, 75 steps a ring cycle, before and after the change. The spur, period deviation and power of the second run were withheld by the bench, and the figures shown are those its quiet-run waveforms give.

| Figure | build/loop_tt_before | build/loop_tt_hold |
| --- | --- | --- |
| model offset | -0.04 ps | 27.6 ps |
| quiet-run offset | 40.2 ps | 29.1 ps |
| spread about the offset | 12.8 ps | 5.9 ps |
| drift a cycle | -3.1 ps | -0.94 ps |
| net charge a cycle | +0.46 fC | -0.03 fC |
| step_error_pct | 11.6 | 3.5 |
| spur | -65 dBc | -69 dBc |
| period deviation | 6.15 ps | 6.12 ps |
| power | 5.44 mW | 5.44 mW |

The offset now agrees with the model to 1.5 ps, and the net charge is near zero, but the drift is still above 0.5 ps a cycle. In the second run vctrl and C1 held within 0.03 mV over the ten cycles while the ring went from 799.57 to 799.93 MHz, so the ring itself was still speeding up from its warm-up state (the floating band plates). The loop follows that ramp with a growing lag.

On the top with two self-locked lines (build/loop_tt_merged, tt) the quiet run settled at 31.0 ps against the model's 27.6 ps, with a net charge of +0.05 fC a cycle and a drift of -0.96 ps a cycle, so its figures were withheld again. Its waveforms give -73 dBc, a period deviation of 1.08 ps, of which 0.04 ps is the alternate-cycle pattern, and step_error_pct was 3.2.

A longer warm-up of the ring slows the drift. Run alone for 1000 ns in place of 500, the ring's speed-up fell from 142 to 55 ppm over its last 50 ns, and a quiet run of the same top started from that state (open-loop and quiet runs repeated by hand in a scratch folder, not by the bench) drifted +0.12 ps a cycle, at a mean charge of +0.27 fC a cycle and an offset near 37 ps. The bench keeps 500 ns, since the longer warm-up costs about 1.6 CPU minutes a corner and has not been run through the whole bench. Plates held by a weak device (LM10) remove the cause.
