# Uneven phase steps in wale_vco

## Seen

- With a transient started from tap0 at 0 V and tap5 at 1.8 V, the ten rising edges alternated between 0.097 and 0.102 of a period in band 0 at tt, and the pattern was unchanged after 80 ns. With every band switch on it disappeared.
- With 25 fF MIM dummies on ph1 to ph9 against kit gate loads on ph0, the step into ph0 moved by about 0.5 points between the slow and fast corners, because the MIM corner spread is about 11% and does not follow gate capacitance.

## Cause

- An open band switch leaves its MIM plate floating. Its charge is set by the ring voltage at the start of the transient and leaks away only over microseconds, so the two halves of the ring carry different loads for the rest of a short run.
- The dummy capacitor did not track the gate loads it stands in for.

## Fix

- Benches start the ring from tap0 and tap5 within 0.1 V of mid-supply, so every plate starts with the same charge. A deck that starts the ring some other way should do the same.
- The dummies on ph1 to ph9 are NMOS and PMOS gate capacitors (1.5 um by 1.45 um each), sized in the vco bench against three sky130_fd_sc_hd__inv_4 inputs on ph0. The worst step error at 800 MHz at tt is now 0.28 points.
