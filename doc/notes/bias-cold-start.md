# Bias: low-current state after power-up at -40 C

## Seen

benches/bias.sp ramps vdda from 0 V and compares the settled output currents with the operating point of a second copy on a steady supply. In signoff/wale_crossings.toml (five process and passive corners, -40 / 27 / 125 C, 1.71 / 1.8 / 1.89 V, ramps of 1 ns, 1 us and 100 us) 39 of 135 runs missed, every one at -40 C. At tt and 1.8 V ib_cp settled at 1.03 uA against 7.57 uA, and at ss with high passives and 1.71 V it settled 97% low. The ramp time made no difference.

## Cause

The kick XMS3 joined pgate to nbias. With it on, XMP1, XMP2 and XMN1 formed one diode stack across vdda, which at -40 C carries only a few uA and holds nbias near 0.6 V. The release device XMS2 (1/1 um) could not pull start down against the pull-up at that current, so the kick stayed on and held the core in the low state.

## Fix

XMS3 now sinks pgate to ground, so the pfet mirror drives nbias up and the core's own loop takes over. XMS2 is a copy of XMN1 (4/2 um). As 1/1 um it let start sit at 0.40 to 0.58 V in the working state at -40 C and 1.89 V with high passives, which left the new kick partly on and raised the current by up to 3%. start now sits at 9 to 25 mV there.

## Run

`signoff run signoff/wale_crossings.toml` on commit 9149e9e: bias_start met in all 135 runs, worst deviation 1.7e-5%. A supply dip to 0.7 V and a plain operating point without seeds also reach the working point (scratch decks, not committed). The working-point currents at the three signoff corners are unchanged.
