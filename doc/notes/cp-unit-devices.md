# Charge pump: source ratios need unit devices

## Seen

The first cut of wale_cp sized every source leg with its own width (up base leg 37.6 um, replica 9.4 um, down base leg 12 um, down replica 3 um, all at L = 1 um). A DC operating point at tt, code 4, with vctrl forced to 0.4 V gave 38.2 uA up and 43.0 uA down, an 11% mismatch, although the replica node sat within 4 mV of vctrl.

## Cause

The replica amplifier equalises the replica currents only. The main legs follow through the width ratio, and the continuous models do not scale current exactly with width across that range. The up legs came out at 3.86 times the replica instead of 4, and the down legs at 4.34 times.

## Fix

Every leg, switch and diode is now built from one unit device with `m=` (PMOS 1.25/1 um, NMOS 0.5/1 um, with matching unit switches). The same DC check gives 41.02 uA up and 40.97 uA down at 0.4 V, and the mismatch stays under 0.12% from 0.4 to 1.4 V (benches/cp.sp, tt).
