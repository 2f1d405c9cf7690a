# Detector line range and switched-load scaling

## Loads that do not scale with length

A fine DAC at one place along the line gives a fixed step in picoseconds. The line must lock anywhere from 1.25 to 2.5 ns at every corner, and the lvt stages we use spread about 0.67 to 1.56 times the typical delay from ff_1v89_m40c to ss_1v71_125c. At tt the line must therefore reach from about 0.8 ns to about 3.7 ns. With 8 coarse codes the steps are then larger than any 31-step fixed DAC whose LSB stays near 1% of 1.25 ns. The threshold share has the same problem, because it must be a fixed fraction of whatever delay the DLL settles on.

- Fix: every coarse segment carries its own share of each fine and threshold bit, sized to the segment's delay, and segment 0 also carries the share of the mux and level shifter. The taps are spaced by roughly 15 to 25% so that the fine range covers each step.
- Seen at tt with the first sizing (calibration run, not a project bench): the fine range was 21 to 22% of the delay at len 0 and len 7 alike, so the relative scaling works.

## Varactor overhead

- Seen: with pfet varactors at l=0.15 the line cell measured about 180 ps against about 110 ps for the bare inverter pair, so the switched-off varactors added more load than they switched. len 0 was 1.68 ns at tt.
- Cause: at minimum length the gate overlap capacitance, which does not switch, is several times the channel capacitance, which does.
- Fix: varactors at l=0.5 and fewer of them. len 0 dropped to 1.06 ns at tt, and the fine range rose to 27% (len 0) and 30% (len 7).

## Still open

The mux tree, level shifter and input stage add about 0.45 ns at tt that carries no fine load. With that overhead the shortest code is 1.06 ns at tt, which will be too long at ss_1v71_125c, where it must be at most 1.25 ns.
