# Charge pump: dump node pulled to a rail by a one-sided pulse

## What was seen

The first dump buffer was a pair of tied five-transistor followers with about 4 uA in each tail, against 26 to 57 uA steered into the dump node. We drove the forced-output pump at code 7 with a 20 ns up pulse and a 20 ns dn pulse, each followed by 1 ns pulses of both polarities, and compared each 1 ns pulse with the same pulse before the long one (transient at tt, outside the pump deck).

| vctrl | Dump excursion | Worst charge error of the next pulse |
| --- | --- | --- |
| 0.4 V | 0.94 V | 48 fC |
| 0.9 V | 0.82 V | 47 fC |
| 1.4 V | 0.93 V | 42 fC |

A 1 ns pulse carries 57 fC at code 7, so the pulse after a long one was off by up to 85%.

## Cause

During a one-sided pulse the source that is not switched still runs into the dump node, and the followers can only supply their tail current. The dump node ran to a rail, the source node of the idle side collapsed, and the next pulse spent its first nanosecond recharging it from vctrl.

## Fix

The dump buffer is now a two-stage class-AB amplifier. Its input stage is a copy of the replica amplifier (a mirrored NMOS half and a PMOS half), so it works from 0.4 to 1.4 V. The input stage drives the gate of an NMOS output device directly and the gate of a low-threshold PMOS output device through a floating pair, whose bias stacks copy the output devices and set an idle current near 20 uA at tt. Either output device can carry well over 100 uA. Miller capacitors of 0.2 pF go from the dump node to both gates, and the 1 pF dump capacitor is kept.

Two things were learnt on the way:

- A PMOS diode stack of standard 1.8 V devices does not fit under 1.8 V, because their threshold is near 1 V. The stack's lower node fell to 2 mV at tt, so the PMOS output, its floating device and its bias stack are low-threshold devices.
- With 3 units into the floating pair and an idle current of 8 uA, drivep rose slowly when the buffer stopped sourcing, and the dump node overshot by 58 mV about 15 ns into the long pulse. Nine units into the floating pair and three times the bias-stack current (idle near 20 uA) brought the worst excursion from 157 to 143 mV and the worst charge error from 3.3 to 2.2 fC in the same transient.

## Results

benches/cp.sp, schematic with estimated wire loads, code 7, vctrl forced. The excursion is the largest distance of the dump node from vctrl between the start of a long pulse and the next pulse. The charge error compares each 1 ns pulse after a long pulse with the same pulse before it.

| Corner | vctrl | Dump excursion, up | Dump excursion, dn | Worst charge error of the next pulses |
| --- | --- | --- | --- | --- |
| tt | 0.4 V | 104 mV | 98 mV | 1.8 fC |
| tt | 0.9 V | 109 mV | 89 mV | 0.4 fC |
| tt | 1.4 V | 117 mV | 94 mV | 2.5 fC |
| ss_1v71_125c | 0.4 V | 138 mV | 124 mV | 3.5 fC |
| ss_1v71_125c | 0.9 V | 145 mV | 110 mV | 1.5 fC |
| ss_1v71_125c | 1.4 V | 159 mV | 104 mV | 11.0 fC |
| ff_1v89_m40c | 0.4 V | 83 mV | 83 mV | 2.1 fC |
| ff_1v89_m40c | 0.9 V | 93 mV | 75 mV | 0.5 fC |
| ff_1v89_m40c | 1.4 V | 99 mV | 81 mV | 1.8 fC |

At tt the worst charge error is 4.4% of a 1 ns pulse (56 to 57 fC), against 85% before. At ss_1v71_125c and 1.4 V, only 0.31 V below the supply, the dump node rises by about 140 mV when a long up pulse ends and is still 120 mV high 12 ns later, because drivep returns slowly. The next up pulse then carries 11 fC (18%) more than before. This case is still open.

Up/down mismatch stays under 0.7% at every code from 0.4 to 1.4 V at all three corners (0.19% at tt, 0.68% at ss_1v71_125c, 0.16% at ff_1v89_m40c). The bias and pump draw 320 uW at tt in the same deck, up from 191 uW, most of it in the new buffer.
