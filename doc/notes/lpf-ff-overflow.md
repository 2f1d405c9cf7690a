# Filter deck overflow at ff

## Seen

benches/lpf.sp stopped at ff_1v89_m40c with "out of range for ^", an overflow inside the kit's poly resistor model during a Newton step of an operating point. The same deck with the previous pump and filter failed the same way at another code, so the netlist was not the cause.

## Cause

Not traced inside the kit's model. Since two netlists failed alike, the overflow lies in the model's handling of a Newton step and not in the circuit.

## Fix

The deck sets `rshunt=1e12`, which keeps the ff operating points clear of the overflow and adds at most 2 pA to any node.

## Result

The deck runs at all three corners, with the figures in the note on the preset ladder pass gates.
