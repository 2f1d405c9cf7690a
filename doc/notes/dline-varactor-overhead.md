# Detector line varactor overhead

## Seen

Each segment of the line carries its own share of every fine bit, sized to the segment's delay, so that a code is a fixed share of the delay at any length. With pfet varactors at l=0.15, the line cell measured about 180 ps against about 110 ps for the bare inverter pair, so the switched-off varactors added more load than they switched.

## Cause

At minimum length the gate overlap capacitance, which does not switch, is several times the channel capacitance, which does.

## Fix

- Varactors at l=0.5 wherever the share allows, and l=0.15 only for small shares.
- A share below the smallest varactor is the difference of a pair, an nfet that turns on with the code beside a minimum pfet that turns off with it.
- The loads were sized twice more from measured segment delays.

## Result

The nfet varactors of the redesigned line still carry about as much load switched off as they switch. The first sizing gave a fine span of 23% at len 0 and 35% at len 8 in a single-line calibration deck at tt (a scratch deck, not a project bench), and the two resizings brought the span at len 8 to 43%.
