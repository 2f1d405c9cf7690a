# Static phase offset of the transistor loop

## Seen

The quiet run of the loop bench at tt (build/loop_tt_before, 75 steps a ring cycle) started at the model's offset of -0.04 ps. Its phase error rose to 51 ps over three cycles and then fell from 49 to 27 ps over the eight measured cycles, 3.1 ps a cycle, while the filter took a net +0.46 fC a cycle. The loop was still pulling in, yet its spur, period deviation and power were reported.

## Cause

- The pump's net charge per PFD event at zero phase error is about -1.1 fC at tt. It comes from the switching of the steering switches, not from current mismatch, which the model took alone (about 0.002 fC).
- Released from its hold, the pump's replica amplifier rang for over 40 ns, and the first event put about -5 fC on vctrl (dump 58 mV below vctrl in a 50 ns copy of the quiet deck).

## Fix

- The PFD deck also runs with every error at zero at 0.6, 0.9 and 1.2 V on vctrl. The model puts the charge beyond both currents over the reset delay onto C2 at each reset (-1.33, -1.10 and -0.91 fC and 1.5 nA of leakage at tt) and settles at 27.6 ps.
- The quiet run starts at the offset that the settling run ends on, since the model's fell 5.8 ps short at tt, the pump runs from the operating point, and the run prints its drift and net charge a cycle and withholds spur, period deviation and power above 0.5 ps a cycle.

## Run

build/loop_tt_hold gave an offset of 29.1 ps, -0.03 fC a cycle and step_error 3.5% (11.6% before). Its drift of -0.94 ps a cycle is the ring itself, which sped from 799.57 to 799.93 MHz with vctrl held, because its off band plates float (LM10). The clean-clone CI run of commit 4583ceb gives offsets of 31.8 / 42.8 / 35.6 ps against the model's 27.6 / 50.4 / 19.6 ps and drifts of -1.02 / -3.93 / -0.02 ps a cycle (tt / ss / ff), so the figures are withheld at tt and ss. A 1000 ns ring warm-up gave +0.12 ps a cycle in a scratch run outside the bench. With the band plates held (build/loop_tt_final, loop_ss_final, loop_ff_final) the quiet run settles at 31.6 / 34.6 / 49.3 ps from starts of 31.6 / 30.1 / 25.6 ps and drifts by -0.07 / +0.52 / +0.40 ps a cycle.
