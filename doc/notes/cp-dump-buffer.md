# Charge pump dump node pulled to a rail

## Seen

The first dump buffer was a pair of tied five-transistor followers with about 4 uA in each tail, against 26 to 57 uA steered into the dump node. With the pump at code 7, a 20 ns up or dn pulse drove the dump node 0.82 to 0.94 V away from vctrl at tt, and the 1 ns pulse after it was off by up to 48 fC against the same pulse before, 85% of its 57 fC.

## Cause

During a one-sided pulse the source that is not switched still runs into the dump node, and the followers can supply only their tail current. The dump node ran to a rail, the idle side's source node collapsed, and the next pulse spent its first nanosecond recharging it from vctrl.

## Fix

The dump buffer is a two-stage class-AB amplifier whose input stage copies the replica amplifier, so it works from 0.4 to 1.4 V. It drives an NMOS output device directly and a low-threshold PMOS output device through a floating pair, with an idle current near 20 uA at tt, and either device carries well over 100 uA. The PMOS side uses low-threshold devices because a stack of standard 1.8 V PMOS diodes does not fit under 1.8 V.

## Result

benches/cp.sp, schematic, code 7, vctrl forced at 0.4, 0.9 and 1.4 V. The worst charge error of the pulses after a long pulse is 2.5 fC at tt (4.4%) and 2.1 fC at ff_1v89_m40c. At ss_1v71_125c with vctrl at 1.4 V it is 11 fC (18%), because the PMOS output returns slowly with 0.31 V of headroom, and that case stands in `signoff/pending`. Up and down stay within 0.7% at every code at all three corners, and the bias and pump draw 320 uW at tt, against 191 uW before.
