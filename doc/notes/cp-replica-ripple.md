# Charge pump: replica amplifier followed the filter ripple

## Seen

In benches/cp.sp at tt (1 ns up pulse every 20 ns into wale_lpf, code 4), the down-source gate moved from 0.749 V to 0.726 V after every pulse and took most of the 20 ns period to return. The up pulse alone was moving the down-source bias.

## Cause

Each pulse lifts vctrl by about 40 mV on C2, and the charge then spreads into C1 with a time constant near 10 ns. The replica loop is fast enough to follow that ripple, so the amplifier pulled the down gate low while the replica node lagged vctrl.

## Fix

The amplifier now takes vctrl through an RC of about 100 ns (500 kohm of xhigh_po and 0.2 pF of MIM). In the same run the down gate moves by 1.2 mV instead of 23 mV. A first version used 100 kohm and 1 pF. It took about 3 fC from each of the first pulses while its capacitor charged, and it put 1 pF behind the filter near the loop bandwidth, so we moved the impedance into the resistor.

Note that the replica now follows only slow changes of vctrl. We have not simulated a vctrl ramp, so the up/down balance while vctrl slews during acquisition is not yet known.
