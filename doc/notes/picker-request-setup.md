# Request setup at ss

The first request flop takes the request on the rising edge of ph7, so that a sense amplifier's decision, which can settle 0.52T after ph0 rises at 800 MHz, starts the turn in its own cycle. The first request gate was one static complex gate, with late_x, detect_x, stretch_en and rst_n as four nfets in series.

In the picker bench at ss_1v71_125c, 800 MHz, a short request that fell 186 ps before ph7 rose was still taken as high by the first flop. A deck at the same corner then drove the ten phases at 800 MHz from kit inverters and stepped a request from a kit buffer through the cycle. The gate took 185 ps from late_a rising to its output falling, and the latest late edge taken in its own cycle lay between 0.47T and 0.52T after ph0. A decision at 0.52T would have waited one more cycle. The four-high stack drove the flop's transmission gate and the master node behind it, and the capture clock comes 113 ps after ph7.

The static inputs now form one enable for each line (detect_x, stretch_en and rst_n in a NAND and an inverter), and the late inputs meet a two-high AOI gate with 1.26 um nfets. In the same deck the gate takes 94 ps. Edges at 0.47T, 0.52T and 0.58T after ph0 are taken in their own cycle, and the flop's output settles 164 to 183 ps before ph0 rises. An edge at 0.63T waits one cycle. The release through the gate's two series pfets takes 150 to 205 ps, which only lengthens a request.
