# Filter: preset ladder with 0.1 V taps

## Design

The preset ladder is 18 equal units of 2 kohm (xhigh_po, 2 um wide) between vdda and vssa, so the taps sit at 4/18 to 14/18 of vdda, every 0.1 V from 0.4 to 1.4 V at 1.8 V, and the ladder draws about 50 uA. The 4-bit code vpreset selects a tap through two levels of pass gates. The low bit pair picks one of four taps in a group and the high bit pair picks the group, so codes 0 to 10 give 0.4 + 0.1 k V and codes 11 to 15 give the 1.4 V tap. The preset switch then joins the tap to both vctrl and the top of C1.

The taps follow vdda, so the tap error in benches/lpf.sp is taken against (4 + k)/18 of the corner's supply, and the 0.9 V tap reads 0.855 V at 1.71 V.

## What was seen

The first version used standard 1.8 V pass gates (nfet 2/0.15 um, pfet 4/0.15 um). At tt, vctrl took 5.7 us to settle within 1 mV of the 1.0 V tap from 0.4 V, against about 3 us expected from the ladder's 9 kohm and C1.

The deck also stopped at ff_1v89_m40c with "out of range for ^", an overflow inside the poly resistor model during a Newton step. The same deck with the previous pump and filter failed the same way at another code, so the netlist was not the cause.

## Cause

The standard pfet conducts little with 0.8 V of gate drive at the 1.0 V tap, and the nfet has its body effect there, so the pass gates added several kohm at mid-range.

## Fix

Every pass gate is now low-threshold (nfet_01v8_lvt 2/0.15 um, pfet_01v8_lvt 4/0.35 um). The deck sets `rshunt=1e12`, which keeps the ff operating points clear of the overflow and adds at most 2 pA to any node.

## Results

benches/lpf.sp, schematic with estimated wire loads, the pump held and the V-to-I input gate on vctrl. Each code starts vctrl and C1 at the far end of the range (1.4 V for codes 0 to 4, 0.4 V above) and closes the preset switch.

| Corner | Worst tap error | Worst vctrl error 6 us after closing | Slowest settling to 1 mV | Ladder current |
| --- | --- | --- | --- | --- |
| tt | 0.20 mV | 0.19 mV | 3.66 us | 49.9 uA |
| ss_1v71_125c | 0.18 mV | 0.30 mV | 5.07 us | 41.7 uA |
| ff_1v89_m40c | 0.22 mV | 0.23 mV | 2.51 us | 61.6 uA |

The preset is settled to within 1 mV 6 us after the switch closes, at every corner, and a step of 0.1 V settles well inside that.
