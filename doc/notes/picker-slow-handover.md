# Hand-over too slow at ss

At ss_1v71_125c and 800 MHz, benches/picker.sp gave 8 irregular periods, one complete turn instead of four and a shortest pulse of 45.4%. tt and ff_1v89_m40c were clean with the same netlist.

When the select moves from phase k to phase k+1, sel(k+1) rises after ph(k+1) falls and then clears sel(k) through the slave of stage k. Both have to finish in 0.4T, between the fall of ph(k+1) and the next rise of ph(k). At ss, sel(k+1) took about 300 ps to rise through three PMOS of 1.26 um in series, and the clear took another 200 ps through two NMOS of 0.42 um. The slave of stage k closed while sel(k) was still at 0.4 to 0.55 V, and the stage kept that level as a half-selected phase for the next cycle.

The slave PMOS are now 2 um and the clearing NMOS 0.84 um. In an 80 ns run at ss, sel(k) is below 0.2 V 48 to 63 ps before ph(k) rises again, and the full bench gives no irregular period at any of the three corners. The margin is thin. It would be gone at about 900 MHz at ss, which is above the operating range but not above the ring's band search, where the gate is closed and the select does not move.
