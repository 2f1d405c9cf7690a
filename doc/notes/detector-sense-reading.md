# Reading the detector's sense amplifiers

The detector bench reads each sense amplifier's late output once a cycle. Where it reads matters near the lock and the trip, where the line output arrives close to the sampling edge.

- Seen: in the detector bench at tt with tclk 2.5 ns (nominal models, with a controller that read late on the falling edge of ph0), a launch at the trip made det_late rise 0.65 ns after the rising edge and fall back at the falling edge. The controller read that launch early, while the first rise of late in the waveform counted as the trip, so the two disagreed by one ramp step.
- Cause: with the line output arriving within a few picoseconds of the decision, the StrongARM resolves slowly, and the SR latch behind it is not set firmly before the precharge starts.
- Fix in the bench: the controller reads late just before the next rising edge, where the SR latch has held its value for a whole period, and the bench takes the trip from the same readings. A reading then belongs to the launch two edges back.

The sense amplifier also decides well after its clock edge. At the lock the slower edge of the reference line reached dl_out 106 ps after one period at ss_1v71_125c with tclk 1.25 ns (len 1, fine 54) and 167 ps after it with tclk 2.5 ns (len 3, fine 171), while the sense amplifier's buffered clock clk_d rose about 120 ps after ph0. A line's lock and trip are read by the same sense amplifier, so the trip point does not move with this offset. The bench's start codes take a rising output as late past a period plus the delay of clk_d, less 5 ps, and a falling one 30 ps later, and every reading after that bounds the delay of its edge.

The logic's synchronizer samples late on the reference clock, at any phase of ph0, and the picker's first synchronizer flop samples it on a phase of ph0, so the same hazard applies to both. The picker takes the decision on a phase later than the falling edge of ph0, chosen from this decision time (CH7).
