# Preset ladder pass gates

## Seen

The preset ladder is 18 equal units of 2 kohm between vdda and vssa, with taps every 0.1 V from 0.4 to 1.4 V at 1.8 V, selected by a 4-bit code through two levels of pass gates. With standard 1.8 V pass gates (nfet 2/0.15 um, pfet 4/0.15 um), vctrl took 5.7 us at tt to settle within 1 mV of the 1.0 V tap from 0.4 V, against about 3 us expected from the ladder's 9 kohm and C1.

## Cause

The standard pfet conducts little with 0.8 V of gate drive at the 1.0 V tap, and the nfet has its body effect there, so the pass gates added several kohm at mid-range.

## Fix

Every pass gate is a low-threshold device (nfet_01v8_lvt 2/0.15 um, pfet_01v8_lvt 4/0.35 um).

## Result

benches/lpf.sp, schematic with estimated wire loads, each code started at the far end of the range. The tap error is taken against (4 + k)/18 of the corner's supply, since the taps follow vdda.

| Corner | Worst tap error | Slowest settling to 1 mV | Ladder current |
| --- | --- | --- | --- |
| tt | 0.20 mV | 3.66 us | 49.9 uA |
| ss_1v71_125c | 0.18 mV | 5.07 us | 41.7 uA |
| ff_1v89_m40c | 0.22 mV | 2.51 us | 61.6 uA |
