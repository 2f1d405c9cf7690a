# Run time of the detector bench

The detector bench runs the DLL's lock, the trim and six droop ramps in one transient. The control section of benches/detector.sp stops once a cycle, reads both sense amplifiers and alters the code sources and the vtile source for the next launch, so each decision follows from the simulated circuit and a sample keeps its mismatch throughout.

- Seen: the first complete run (tt, tclk 2.5 ns, nominal) took 185 cycles (463 ns) and 770 CPU seconds, against about two minutes planned for each of the 36 runs of the rows. The two lines and sense amplifiers hold about 870 MOSFETs, of which about 370 are varactors and 240 are static code buffers and tap decode.
- Cause: the cost per simulated nanosecond is about 1.6 s, four times that of one line alone in a plain transient. Each altered source sets the circuit up again, and each stop restarts the time step from a small value. The cycles themselves split into about 85 for the lock and trim (a decision takes three cycles: one for the codes to settle, then one launch of each edge) and about 90 for the ramps.
- Changes made: a source is altered only when its value changes, cycles that only wait run through without a stop, the largest time step is 25 ps, and a ramp after the first at each threshold starts 0.8% below the trip that the one before found. The CPU seconds of each run are printed as cpu_s.

With these changes the six nominal runs of commit 993ca70 took the CPU times below (one ngspice thread each, two runs side by side on a loaded machine).

| Corner | tclk 1.25 ns | tclk 2.5 ns |
| --- | --- | --- |
| tt | 468 s | 908 s |
| ss_1v71_125c | 519 s | 971 s |
| ff_1v89_m40c | 724 s | 1264 s |

That is 81 CPU minutes for the six, so the 36 runs of the rows would take about eight CPU hours. The bench stays well above two minutes a run. Cutting it further needs fewer stops, for example the DLL and ramp controller in d_cosim so that the transient never pauses, or fewer varactors in the line.
