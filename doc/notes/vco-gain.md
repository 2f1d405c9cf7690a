# VCO gain too low in the first cut

## Seen

The first cut of wale_vco tuned only from 720 to 831 MHz in band 0 as vctrl went from 0.4 to 1.4 V at tt, a relative gain near 0.14/V against the 0.6/V the loop is designed for. An operating point of the V-to-I converter showed the reference current moving only from 36 to 54 uA over the same range.

## Cause

- The control half was a 4 um lvt NMOS over a 27 kohm xhigh_po resistor. Its source rides up on the resistor, so body effect lifts its threshold and the current stays under 20 uA.
- The PMOS mirror above it was 2 um at 0.3 um length. At that length the kit's pfet_01v8 needs about 1.1 V of gate drive, so the mirror ran out of headroom near vctrl 1.4 V.
- The ring frequency grows only as about the 0.5 to 0.7 power of the tail current, because the virtual rails swing with the current.

## Fix

- The fixed half is a 1:1 copy of the 20 uA from wale_bias and the control half reaches about 24 uA at mid, so the two are close to equal there.
- The lvt device is 10 um wide over about 19 kohm, and the PMOS mirror is 8 um wide.
- Every stage tail is a 5x copy of the summed reference, with 6 and 12 um diodes so the tails stay in saturation.

The tt run of benches/vco.py now gives 0.59/V at mid in the 800 MHz band, with band 0 at 1.4 V at 1206 MHz.
