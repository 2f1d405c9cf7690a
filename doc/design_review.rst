Design review
=============

Each review below tried to break the plan, and later the project, and kept
only faults it could show with a failing case. Every finding was accepted and
the plan carries its fix. The last column names the test or run that covers
it. Where the fix or its test is not built yet, the row says so, and the case
stands in ``signoff/pending``.

First review
------------

The plan was reviewed before design work by reading and hand calculation, with
no circuit run.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 26 24

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - DR1
     - blocking
     - Logic on ref_clk alone samples fb_clk within about 15 ps of its own
       edge in lock, so a band-search count reads the beat and not 128, and a
       15 to 16 write can load any ratio for a cycle.
     - Gray-coded feedback counter and watchdog on fb_clk, read on the falling
       edge of ref. n, band and icp change on that edge, and wale_div retimes n
       and loads it at terminal count.
     - Logic bench case beat_during_search (fb within 1% of ref during a band
       trial, then a 15 to 16 write in lock), passing. Flow rows with both
       clocks are not built yet.
   * - DR2
     - blocking
     - A sense amplifier sampling a plain clock reads a line shorter than T/2
       as late, so the DLL sticks at its shortest code, and a line past 1.5T
       reads as no droop.
     - The lines carry ph0 divided by two and each sense amplifier compares
       the line output with the launch state, unambiguous from 0 to 2T. The
       start-up search steps upward and accepts late only after early.
     - ``detector`` bench at tclk 1.25 and 2.5 ns, its searches stepping
       upward and its first lock checked against the next shorter length,
       with the 30% droop at ss. At ss and 1.25 ns one launch of two read
       early, because a delay between 2T and 3T reads like one under T. That
       case is LM4, whose divide-by-four launch replaces this one.
   * - DR3
     - blocking
     - A ratio write leaves the lines locked to the old period. At 12 to 16
       stretch asserts at once and never releases. At 16 to 11 no droop trips
       for about 240 us.
     - Length and fine codes are stored for each ratio and loaded with N.
       Stretch requests are masked only while line codes change (R2-3), and
       the DLL never freezes.
     - Logic bench case ratio_writes_and_droop: 12 to 16 and 16 to 11 writes,
       then droops of 1.5% (no stretch) and 3.5% (stretch) after lock returns,
       passing.
   * - DR4
     - blocking
     - Lock over four windows of 64 cycles took 5.12 us against 2 us rows in
       a 1.5 us transistor run.
     - Lock after 32 consecutive reference cycles with no pulse wider than
       1 ns, flagged by the lock-window flop in wale_pfd.
     - ``loop`` bench, row lock_typical, with the RTL lock detector
       co-simulated.
   * - DR5
     - major
     - A DLL frozen during stretch never releases it after a legal supply step
       from 1.89 to 1.80 V.
     - The DLL tracks at its slow rate at all times.
     - Logic bench case supply_step: a 5% step held for 100 us, stretch
       released 13 us after it, passing.
   * - DR6
     - major
     - With the reference stopped, vctrl runs to ground and lock stays high.
     - A watchdog on fb_clk clears lock, sets lol and holds the pump.
     - Logic bench case reference_stop: hold within six fb_clk cycles, lock
       low, lol high, the model's ring held near its frequency, passing. The
       watchdog counts reference edges in a two-bit Gray code, because a
       toggle sampled at the aligned fb_clk edges gave a false loss of lock
       in the ff settling run; ``tests/test_lock_rtl.py`` flips the edge
       order every cycle.
   * - DR7
     - major
     - A recal reruns the band search on the live ring, up to about 890 MHz on
       clk_tile.
     - clk_tile is held low from reset and from a recal until lock, through
       the picker's clock gate.
     - Logic bench case recal_while_running (shortest pulse 49.9% at the gate).
       The picker bench takes the gate's entry and exit into min_pulse.
   * - DR8
     - blocking
     - The band range spent all its room on corners, so at ss on an extracted
       ring N = 13 to 16 land in no band.
     - Bands hold 3% margin on the extracted ring, and the schematic keeps a
       20% speed reserve. Minimum length only in the switching pairs and
       latches.
     - ``vco`` bench, row band_margin, at three corners. It prints the top of
       band 0 and the bottom of band 15. Not built yet: the extracted ring.
   * - DR9
     - major
     - Four coarse pump codes and a 128-cycle Kvco count leave the loop gain
       within 0.70 to 1.43 of nominal, with up to 1.15 dB peaking.
     - Icp about 42 uA in a 3-bit code of 12% steps, Kvco counted over 1024
       cycles.
     - Logic bench case gain_at_corners, passing at 0.955 to 1.029 of the
       design gain at the tt, ss and ff Kvco with N = 8 and 16, since the
       pump has a fourth code bit (sixteen codes, 22.2 to 69.4 uA at tt,
       build/logic_tt_icp3). Model bench stretch rows loop_bandwidth and
       peaking at three corners: open at 4.41 to 5.11 MHz at ss and 1.30 dB
       at ff (build/model_ss_icp3, model_ff_icp3), because the calibration
       counts Kvco only and the pump and filter resistor move with the corner
       (loop-gain-corners in ``signoff/pending``).
   * - DR10
     - major
     - 200 steps a cycle over 1.5 us of the whole loop is about 48 minutes a
       corner.
     - Settle at 50 steps a cycle and use 200 only over the 25 measured
       cycles, from a preset filter.
     - ``loop`` bench, its CPU time recorded in the README for each corner
       that CI runs.
   * - DR11
     - minor
     - With two full-cycle synchronizer flops the first stretched period is
       the fifth.
     - The first synchronizer flop is clocked on the falling edge of ph0, and
       since CH7 on a later phase chosen from the sense amplifier's decision
       time.
     - Not built yet: droop bench, row stretch_latency.

Second review
-------------

A second reading of the plan found five cases around ratio writes and
calibration. Each held for the plan as written, and the logic now carries the
fix.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 26 24

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - R2-1
     - major
     - Codes stored at calibration with vtile at 1.71 V are loaded after
       vtile has risen to 1.80 V, so both lines run about 5% fast until the
       DLL catches up after about 30 us. The 2.5% setting then trips near
       7.5%, or stretches with no droop when the change is the other way.
       Codes stored with thr at 0 give the same error after a later thr write.
     - On a ratio write, the new ratio's stored codes are corrected by the
       live-minus-stored offset of the ratio being left, scaled to the new
       period.
     - Logic bench case stale_codes, passing (5.49% at the 5% setting and
       2.62% at the 2.5% setting in the first locked cycle) since the model's
       line fit adds each load's own delay and reads each output edge with its
       own sense decision. The 6.49% seen before came from the fit, not from
       the threshold loads.
   * - R2-2
     - major
     - One trim, taken at N = 16, serves every ratio, but N = 8 adds 1.25 ns
       of untrimmed stages. A 25 ps difference between the lines is about
       0.8 points of supply, against a 0.3 point share, so the 2.5% setting
       can trip at 1% or 4%.
     - Trim at every ratio during calibration and store nine trim codes. The
       detector bench uses the trim the logic would hold at that ratio.
     - Superseded by LM2. The trim and its stored codes went when each line
       began to lock itself.
   * - R2-3
     - major
     - After an 8 to 16 write the clock doubles almost at once and the tile
       load step droops vtile, while stretch requests stay ignored for 0.64
       to 2 us until lock returns.
     - Keep stretch requests enabled through re-acquisition and mask only the
       cycles in which the line codes change.
     - Logic bench case ratio_writes_and_droop: a 5% droop 100 ns after an 8 to
       16 write stretches before lock returns, passing.
   * - R2-4
     - major
     - A second write before lock returns is no longer 10 ns from a feedback
       edge. A 8 to 16 change can land on terminal count and load 24 or 0,
       and the loop kicks clk_tile near 950 MHz.
     - Pass n to wale_div as a held word with an update flag synchronized to
       fb_clk, and load it only when stable. The first-cut wale_div latches n
       only between its load and count 24, which is not yet that handshake.
     - Directed Icarus test at five fb_clk phases
       (``tests/test_logic_rtl.py``), and the logic bench case
       consecutive_writes with write pairs at eight fb_clk phases, passing.
   * - R2-5
     - minor
     - The band search locks at each of nine ratios, so lock rises and falls
       nine times and the clock gate opens before calibration ends. A healthy
       16 to 8 write gives more than four wide pulses and sets lol.
     - Gate lock and clk_en with calibration complete, clear lock on a ratio
       write, and let wide pulses set lol only from lock or after a re-lock
       time-out.
     - Logic bench cases reset_and_calibration (lock and clk_en low until
       calibration is complete, lock rises once) and the 16 to 8 write that
       follows it with no lol, passing.

Review of the first closed loop
-------------------------------

The netlists, benches, waveforms and documents of the first closed loop were
read again, and its CI run was repeated in a clean clone. The findings below
were checked against the project before they were accepted.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 26 24

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - FL1
     - major
     - lock_time_us was the lock detector's count from a start at the fitted
       settled voltage, so it read 0.74 us at every corner while Kvco ran from
       0.37 to 0.77 per volt, and a loop still ringing by 0.8 ns would pass.
     - The settling run starts from the ladder tap nearest the settled
       voltage, and the lock time is when lock stays high and the phase error
       stays within 50 ps of its final value (CH3).
     - ``loop`` bench settling run from the ladder tap nearest the settled
       voltage, rows lock_typical and lock_every_corner at three corners.
       ``tests/test_measure.py`` checks the criterion on a ringing loop and a
       truncated record.
   * - FL2
     - major
     - The sign check took its offset from an unchecked run. With the pump's
       down source dead it printed no sign errors, and every judged cycle had
       fb late.
     - The offset comes from a run shown locked within 50 ps, both signs are
       judged, and at least five cycles of each sign are required.
     - ``loop`` bench sign run (twelve cycles judged, cycles of each sign
       printed, offset from the quiet run shown within 50 ps).
       ``tests/test_measure.py`` gives sign errors for a dead up or down source
       and a swapped pump. The run starts 300 ps late and steps the reference
       by -400, +400 and -400 ps, and judged six cycles of each sign with no
       wrong-way cycle at all three corners (runs build/loop2). Every
       whole-deck run starts its ring from a warmed-up state, because the
       floating band plates moved the offset by up to 82 ps.
   * - FL3
     - major
     - The spur was fitted over 2.94 reference cycles of a decaying step and
       moved from -47 to -74 dBc with the window.
     - Spur and period deviation over eight settled reference cycles with
       every edge, from the model's settled state.
     - ``loop`` bench quiet run, eight cycles with every edge.
       ``tests/test_measure.py`` has known answers on exactly four and eight
       cycles and an FFT cross-check of a clock.
   * - FL4
     - minor
     - A settling run that stops early with lock high reported lock as held.
     - The record must reach the stop time.
     - ``tests/test_measure.py`` (truncated record fails the settled lock
       time).
   * - FL5
     - major
     - band_margin, choose_band, frequency_in, the count windows and the
       open-loop extrapolation had no known-answer test.
     - Known-answer tests, in both orders where a worst or best is picked.
     - ``tests/test_measure.py`` (band_margin, choose_band, frequency_in, count
       windows, open-loop frequency, each in both orders where a worst or best
       is picked).
   * - FL6
     - blocking
     - wale_dline's shortest code was 1.556 ns at ss against 1.25 ns, because
       the select levels, shifter and output added 0.49 ns at tt.
     - One-level select, fixed path at most 0.25 ns at tt, span 0.75 to
       3.9 ns at tt.
     - Redesigned wale_dline. ``detector`` bench, rows line_shortest and
       line_longest, met in all 36 runs of one clean-clone CI run (0.78 to
       0.80 / 1.08 to 1.16 / 0.56 to 0.58 ns shortest at tt / ss / ff). With
       those runs CI took 116 of its 120 minutes (LM3). The line of LM2 with
       its unit fine DAC gives 0.854 / 1.116 / 0.666 ns shortest and 7.45 /
       10.78 / 5.42 ns longest in the ``detector_deck`` bench at tt / ss / ff
       with 1.25 ns (build/det_*_125_units), which stays out of signoff for
       its run time (LM3).
   * - FL7
     - blocking
     - Threshold loads beyond the selected tap switched nothing, and the
       shares ignored the supply sensitivity, so code 2 tripped at 1.65 to
       1.79% and code 4 at 3.6 to 3.9%.
     - Loads on every segment up to the tap, code k worth k x 1.25% x S, the
       timed path and code levels on vtile.
     - ``detector`` bench trips at threshold codes 2 and 4 after trim, 2.16
       to 2.86% and 4.56 to 5.21% nominally. In the 36 runs of one
       clean-clone CI run, 23 trims sat at an end of the range and 10 trips
       at the 2.5% setting lay above 3.5% (worst 4.51%). The self-locked
       lines of LM2 and the threshold of CH9 replace the trim and the loads
       (see those rows).
   * - FL8
     - major
     - A fine step of 1.05% of the delay dithered the trip point by about one
       point.
     - A fine DAC with a step of at most 0.18% (CH2).
     - The ``detector_deck`` bench takes the worst trip over the locked fine
       code and one step either side. The fine DAC is now built of unit
       devices and steps forward on both launches at lengths 0, 2, 6 and 8 at
       three corners, but its largest step is 0.29 / 0.22 / 0.44% at tt / ss
       / ff in the line deck, nominal (build/line_*_p8;
       dline-targets in ``signoff/pending``).
   * - FL9
     - major
     - wale_div's ratio latches closed 10 to 11.4 ns after the fb edge, when
       the plan wrote n, so 12 to 16 could load 0 or 28.
     - n changes only on a rising edge of fb_clk, one cycle after a
       synchronized toggle, and the latches are open only in a window after
       that edge.
     - ``benches/div.sp`` changes n around the rising edge of fb_clk for 12 to
       16, 16 to 11 and 15 to 16. The handshake is checked by the directed
       Icarus test (``tests/test_logic_rtl.py``) at five fb_clk phases, and by
       the logic bench's consecutive_writes case at eight fb_clk phases,
       passing.
   * - FL10
     - major
     - At ss the picker's second synchronizer flop settled 450 ps after ph0,
       so the select was taken a cycle late, and a master with no keeper could
       give a runt.
     - The second flop settles within 0.3 T of the rising edge of ph0 at ss
       (CH4), keepers on dynamic nodes.
     - ``picker`` bench prints the second flop's settle time, 292 ps at ss
       nominally against 375 ps, and min_pulse and irregular_periods with
       mismatch samples.
   * - FL11
     - major
     - The V-to-I bias is unfiltered and its mirrors are 0.6 um2, about 6 ps
       rms of bias noise by hand estimate.
     - RC filter on the fixed half, mirrors of at least 1 um length.
     - Not built yet. It belongs with the drawn ring, and the jitter bench
       will check it by source on the extracted ring.
   * - FL12
     - minor
     - The band MIMs weigh 1 : 1.83 : 3.45 : 6.59 with their perimeter, and an
       off plate floats.
     - Bands of 1, 2, 4 and 8 unit cells, off plates held by a weak device.
     - Off plates held: a minimum pfet across each band MIM, on when its
       band is off, keeps the plate at its tap (vco bench band margin 25.0 /
       12.8 / 33.7% at tt / ss / ff, single-bench runs). The bands of equal unit
       cells belong with the drawn ring, checked by the vco bench's band
       steps and LVS.
   * - FL13
     - major
     - The pump's dump buffer had about 4 uA against 27 to 60 uA steered, so a
       20 ns one-sided pulse drove the dump node to a rail.
     - Class-AB dump buffer sourcing and sinking the largest code's current.
     - ``benches/cp.sp`` with 20 ns one-sided pulses each way (``doc/notes/cp-
       dump-buffer.md``).
   * - FL14
     - minor
     - ph0 carried 5 to 10 fF more than the other phases, about 0.4 to 0.7
       points on the steps into and out of phase 0.
     - Equal loads on every phase, wire included.
     - Dummy loads on ph1 to ph9 in wale_vco, ``picker`` bench row
       stretch_step. The first redesigned wale_dline loaded ph0 more than the
       dummies. Each line now takes ph0 through its own buffer (LM6),
       and ph1 to ph9 carry ph0's wire estimate in wale_top.
   * - FL15
     - major
     - CI installed no system package, the requirements asked for numpy 1.26
       against numpy 2's trapezoid, and ``make loop`` could not fail.
     - CI installs its build tools with apt-get and checks the image's tools
       and numpy 2, and ``make loop`` fails with its bench.
     - ``.ci/run`` in a clean clone with an empty HOME.
   * - FL16
     - minor
     - The datasheet left out most unmet rows, the lock plot called a
       behavioural run a schematic, and some rows were out of date.
     - Open rows with best figures in the datasheet, run names in plot
       titles.
     - The datasheet's table of open rows, plot titles naming their runs
       (``doc/plots/make_plots.py``).
   * - FL17
     - blocking
     - The vco bench at the specification's crossings failed at all four
       (band margin -19% fast and hot at low supply, -6% slow with low
       passives, no oscillation or a failed measure at the cold ones).
     - Bands and V-to-I re-centred on the extracted ring for every corner and
       crossing.
     - Not built yet. It belongs with the drawn ring, where the four crossings
       become rows of a project configuration that CI runs.

Review of the changed plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 26 24

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - CH1
     - blocking
     - Writes in consecutive reference cycles flip the request toggle twice
       before a slow fb_clk edge samples it, so the divider keeps the old
       ratio while the new band loads.
     - Request toggle with an acknowledge, writes held until then and the last
       one always sent, band and pump code moving with n on one fb_clk edge.
     - Directed Icarus test of the handshake (``tests/test_logic_rtl.py``),
       logic bench case consecutive_writes at eight fb_clk phases, passing.
   * - CH2
     - blocking
     - No 7-bit fine step meets dither, tap coverage and tracking of a held 5%
       step together.
     - 8-bit fine DAC of at most 0.18% a step spanning at least 43%, updates
       every 32 cycles, calibration near mid-scale, length hops near either
       end.
     - 8-bit fine DAC in wale_dline and the DLL in the logic, logic bench case
       supply_step, which hops from length 2 to length 1 and back. A hop
       keeps the delay through the tap ratio of the pair crossed, measured at
       calibration. Open: the fine step, up to 0.44% at ff (FL8,
       ``signoff/pending``).
   * - CH3
     - blocking
     - A lock time defined as settled within a few ps cannot meet 2 us
       because of the slow pole near 0.4 MHz.
     - Lock time is when lock stays high and the phase error stays within
       50 ps of its final value. Ladder taps every 0.1 V.
     - ``loop`` bench settling run and ``tests/test_measure.py`` (settled
       within 50 ps), wale_lpf ladder checked by ``benches/lpf.sp``.
   * - CH4
     - major
     - Settling 0.3 T before ph1 rises passes the 450 ps settle that was a
       cycle late at ss.
     - The second flop settles within 0.3 T of the rising edge of ph0 at ss.
     - ``picker`` bench prints picker.sync_settle_ps at every corner (227 / 292
       / 181 ps at tt / ss / ff nominally).
   * - CH5
     - major
     - The CPU table did not add up, and one in-lock run judging both signs
       and a settled spur needs up to 120 CPU minutes.
     - Two in-lock runs side by side, a sign run and a quiet run, and a CPU
       table counted by runs.
     - ``loop`` bench prints the CPU minutes of every run. It took 61.5 to
       68.5 CPU minutes a corner against 58, and LM16 and CH10 cut it to 40.

Review of the logic, model and corners
--------------------------------------

After the logic, the model and the block benches landed, the closed loop, the
picker and ring with mismatch, the detector, the logic and the documents were
read again, with runs of their own where a figure was in doubt and a fresh
clone with an empty HOME. Each finding was checked against the runs and files
before it was accepted. None eases a requirement. Each row names the run that
carries its figure, and a row not met stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 26 24

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - LM1
     - blocking
     - stretch_step misses with mismatch, 1.35 to 3.18 points over eight
       samples at tt. One sigma for one step is about 1.2 points, led by the
       phase buffers' single-ended first stage (0.87) and the ring stages
       (0.59).
     - Phases taken at each stage's differential crossing. Stages, buffers
       and picker gates sized by Pelgrom's law for the stretch-step budget,
       with the current scaled to keep the range, before the ring is drawn.
     - Not built yet. Picker bench stretch_step with eight samples at three
       corners and the vco bench's band margin, once the ring is resized.
       stretch_step stands in ``signoff/pending``.
   * - LM2
     - blocking
     - detector_trip misses with mismatch, 1.91 to 4.51% at the 2.5% setting,
       10 of 36 runs above 3.5% and 23 trims at an end of their range. Two
       lines at the same codes differ by 2 to 3% of the delay (one sigma),
       while the 5-bit trim reaches 0.9 to 1.8%.
     - Each line locks itself with its own threshold switched in and detects
       with it switched out, so its mismatch cancels at its own trip. The
       trim goes, and the two lines take turns to relock (CH7).
     - ``detector`` bench, registered in the clean-clone CI run of commit
       5592068, which made the rows' 36 runs: 35 gave trips of 1.86 to 3.58% at
       the 2.5% setting, two of them above 3.5% (tt sample 2 and ff sample 4,
       both with 2.5 ns; line B of the tt sample had a threshold share of 4.72%
       on its rising edge, dline-targets), against 1.91 to 4.51% and ten runs
       above 3.5% before, and 4.07 to 6.25% at the 5% setting. The bench is
       ``detector_deck`` again until a stopped run is understood (LM4), and the
       rows stand in ``signoff/pending``.
   * - LM3
     - blocking
     - The detector bench took 4 to 9 CPU minutes a run under CI's load, so
       its 36 runs left signoff and its rows were not judged.
     - No trim and no relock. Both lines are locked side by side by the
       product's DLL with a short read interval, then ramped at the lock and
       one code either side. The bench returns to signoff as ``detector``.
     - Not met. In the clean-clone CI run of commit 5592068 the bench's 36 runs
       took 152 to 308 CPU s each over 159 to 271 ph0 cycles, and CI took
       43 minutes of wall time with them against 30 without (commit
       00ef6e5). Single runs beside other work took 251 to 617 s. A run needs
       about 140 cycles at least and costs about 1.6 CPU s a cycle at 50 points
       a period; three attempts are in doc/attempts/detector-runtime-*.md.
   * - LM4
     - major
     - With ph0 divided by two, the 30% droop at ss with 1.25 ns (2.6 to
       2.9 ns of delay) reads like a delay under T, so one launch of two
       reads early (DR2).
     - Launch from ph0 divided by four and take late from either reading of
       a launch, so a delay from T to 4T reads late.
     - Launch built. In the clean-clone CI run of commit 5592068 the row's
       nominal run at ss with 1.25 ns read no launch early under a held 30%
       droop, and so did mismatch samples 1 to 4, but sample 6 read one launch
       early and sample 5 stopped: line B's output stopped switching after one
       edge under the held droop, while four more launches went in
       (build/det_ss_125_droop_diag). The row stands in ``signoff/pending``.
       Latency: droop bench, not built yet.
   * - LM5
     - major
     - The detector bench locked the lines with its own controller, so no run
       showed the product's rule landing on the codes that the rows judge.
     - The bench co-simulates the DLL from the RTL that the flow takes
       (``rtl/wale_detector.sv``) with a short read interval.
     - ``detector_deck`` bench with ``rtl/wale_detector.sv`` through d_cosim
       (READ_INTERVAL 10). Both lines land at three corners and both periods
       on the DLL's own codes, after the bench took ref_clk from digital
       events, kept each gather clear of older readings and started the lines
       from a defined state (doc/notes/detector-*.md).
   * - LM6
     - major
     - clk_tile periods alternate 1247.3 and 1252.3 ps at tt, 5.0 of the
       6.15 ps of period deviation and a tone near -40 dBc at 400 MHz offset,
       because the lines' divide-by-two flops load ph0 directly.
     - Each line launches from its own ph0 buffer inside wale_dline, with a
       matching dummy on the other phases.
     - ``loop`` bench quiet run on the self-locked lines at 50 steps a ring
       cycle (the clean-clone CI run of commit 5592068): a half-rate share of
       0.30 ps in 3.68 ps of period deviation at tt and 2.17 in 8.09 ps at ff,
       against 4.97 of 6.12 ps before.
   * - LM7
     - major
     - The quiet run is not in lock. Its phase error falls from 49 to 27 ps
       over the window, about 3 ps a cycle, while the loop settles at a 30 to
       34 ps offset set by switching imbalance (about 1.2 fC a cycle) and the
       model predicts -0.04 ps.
     - The model takes the pump's net charge per event at zero error from the
       block decks, the quiet run starts at that offset, and a run drifting
       more than 0.5 ps a cycle withholds its figures.
     - ``loop`` bench with the band plates held (LM10), each quiet run started
       at the settling run's final phase error with three lead cycles (the
       clean-clone CI run of commit 5592068): drift +0.04 / +0.34 / +0.20 ps a
       cycle at tt / ss / ff, so all three are in lock, with -49 / -75 / -57
       dBc of spur and 3.68 / 0.75 / 8.09 ps of period deviation; step_error
       3.1 / 5.7 / 2.5%.
   * - LM8
     - minor
     - Saving eleven more nodes moves the phase error by up to 3.8 ps and the
       spur by 4 dB (-65.3 to -69.8 dBc), while the README quoted the spur to
       0.1 dB.
     - Spur quoted to 1 dB, and the numerical floor stated once.
     - README and datasheet quote the spur to 1 dB. Reading at the next review.
   * - LM9
     - minor
     - The PFD's reset pulse is 302 ps in the loop at tt (383 to 400 ps at ss)
       against the plan's 150 ps, which doubles the time both pump currents
       run.
     - Reset pulse of about 150 ps at tt with no dead zone at ff, measured in
       the loop.
     - Not built yet. The PFD deck will carry the pulse width, and the jitter
       bench, not built yet, the pump's share by source.
   * - LM10
     - minor
     - FL12 is not built. Off band plates float and pump through a junction,
       and the loop bench's 500 ns ring warm-up still drifts 143 ppm.
     - As FL12, before the ring is drawn, and the warm-up goes.
     - Off plates held by a minimum pfet each, and the warm-up is gone. The
       ring alone holds 762.51 to 762.56 MHz from 25 ns on at tt, where it sped
       up by 0.4% over 600 ns before. The holders slow the ring by 4.7% in band
       2 at tt and lowered the ss Kvco, so the pump gained a fourth current
       bit, and the logic bench's gain_at_corners case passes at 0.955 to 1.029
       of the design gain. Unit-cell bands: drawn ring, not built yet (VCO
       bench band steps and LVS).
   * - LM11
     - blocking
     - The logic synthesizes to 9,403 cells and 978 flops. OpenROAD's repair
       at ss_100C_1v60 with a 5% derate, before placement, leaves -9.5 ns of
       setup slack through a multiply into the band choice, -7.2 ns through
       two multiplies into the DLL's fine code and -3.4 ns through the carry.
     - Register the count and spread, load the DLL a cycle after dispatch,
       split the carry, replace multiplies by shifts or sequential steps, and
       aim under 4,000 cells.
     - Flow, not built yet. Rows flow_setup and flow_hold at slow and fast
       corners.
   * - LM12
     - major
     - After a calibration in which ratios 8 to 10 fail, a write of 8 is
       accepted. n = 8 runs on band 15 with lock low and lol set, while
       clk_en stays high, so the tile runs on an unlocked clock.
     - A write to a ratio whose calibration failed is refused with err set,
       and the old ratio is kept.
     - Logic bench case failed_ratio_refused, passing at tt (build/logic_tt),
       and a directed test in the RTL unit bench.
   * - LM13
     - major
     - A DROOP write while calibration is at ratio 12 leaves ratios 8 to 11
       calibrated at the old threshold. After a later write of 8 the margin is
       0.03% for 300 cycles and 2.5% only after 14 us.
     - The threshold is latched at the start of calibration, and a later
       write is handled as a threshold change with a relock of both lines.
     - Logic bench cases droop_write_in_calibration and
       threshold_write_in_lock, passing at tt (build/logic_tt), and a directed
       test in the RTL unit bench.
   * - LM14
     - major
     - The watchdog's output, in the fb_clk domain, reaches the ref_clk flops
       of clk_en and the STATUS read with no synchronizer.
     - The hold, lol and the clearing of lock are asserted at once, and only
       their release is synchronized to ref_clk (CH11).
     - Logic bench case reference_stop, passing at tt (build/logic_tt), and the
       RTL unit bench's watchdog test with ref_clk stopped. The flow's
       constraints will name the crossing (flow, not built yet).
   * - LM15
     - minor
     - The documents named a run folder build/lead, opened this table by
       saying every fix was part of the design while four were not built,
       gave figures without their run, and kept seven notes of over 1,000
       words that read as logs.
     - Folders named for what they hold, run names on every figure, one
       failure a note with its cause and fix, and the provenance in one
       README paragraph.
     - Notes cut to one failure each, build/lead renamed, the provenance in one
       README paragraph. Reading at the next review.
   * - LM16
     - major
     - CI took 81 to 85 minutes without the detector's 36 runs and 116 with
       them, against 120, and the loop bench took 61 to 69 CPU minutes a
       corner. The drawn ring, the jitter and droop benches, the flow and a
       fault are still to come.
     - The plan's CPU table, with CI within 60 minutes and every row judged,
       the detector included. The loop bench is cut to 40 CPU minutes a
       corner.
     - The loop bench takes 25.1 / 22.1 / 36.9 CPU minutes at tt / ss / ff in
       the clean-clone CI run of commit 5592068, and 35.4 / 32.9 / 65.5 in
       single runs beside other work (build/loop_*_lead3): CPU times here move
       by up to a factor of two with the host's load, so ff is not shown within
       40 on a loaded machine (loop-cpu). The clean-clone CI run of commit
       00ef6e5, whose configuration is the one committed, took 30 minutes of
       wall time; with the detector's 36 runs (commit 5592068) CI took 43 minutes.
       CI's wall time and each bench's CPU are in the README.

Second review of the changed plan
---------------------------------

The plan as first changed after LM1 to LM16 had one line relocking in short
read windows. A second reading worked the changed parts through by hand and
found the faults below, and the plan now has two lines that lock themselves
and take turns.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 26 24

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - CH6
     - blocking
     - Read windows every 32N ph0 cycles always catch the same edge of a
       divide-by-four launch, while detection takes either edge. The sense
       amplifier turns late 84 to 86 ps past a period on a rising output and
       118 to 122 ps on a falling one, so the 2.5% setting trips near 0.5%,
       or stretch runs with no droop.
     - A window reads two consecutive launches, one of each edge, and reads
       late if either is late, the rule of detection.
     - Built: a window gathers seen over two reference cycles, which hold
       launches of both edges. ``detector_deck`` bench with the product's DLL
       at three corners, not judged by signoff (LM3). A turn of five ph0
       cycles reads each line's two launches with its threshold in.
   * - CH7
     - major
     - One line launched at ph0 divided by four waits 0 to 2 cycles for a
       launch, the decision comes 0.52 T after the edge and the picker takes
       2.04 cycles at ss, about 5.6 cycles against 4. A window timed from
       ref_clk masks 8 to 16 ph0 cycles.
     - Two lines, each locking itself, launched one ph0 cycle apart and
       taking turns to relock, so one always detects and the wait is 0 to 1
       cycle. A line in its window is masked at the picker's request input,
       and the first synchronizer flop takes the decision on a later phase.
     - Logic bench case droop_in_window, passing at tt (build/logic_tt). Picker
       bench with the masked request and the first flop on ph7: 1.53 to 1.69
       cycles of picker latency at clk_pick, nominal at three corners
       (build/picker_*_duty). Latency from the crossing: droop bench, not built
       yet.
   * - CH8
     - blocking
     - A held step of vtile from 1.89 to 1.80 V makes every launch read late.
       Windows postponed while a late reading lasts never come, the DLL
       freezes and clk_tile stays stretched (DR5).
     - A window is postponed at most eight times in a row, then taken.
     - Logic bench case supply_step at tt (build/logic_tt): at most 135
       reference cycles without a decision, stretch released 22.5 us after the
       step.
   * - CH9
     - major
     - Threshold loads add a fixed delay at a given length, so their share
       falls as the fine code adds delay. The 2.5% trip runs from 2.01 to
       2.89% over fine codes 239 to 16 at tt, length 4.
     - The threshold is a drive reduction in each segment up to the tap,
       switched by thr_on, whose share stays within 0.1 point over the fine
       range, and the trip budget carries that term.
     - Not met. The threshold is a header in each stage's pull-up switched by
       thr_on, but the line deck gives a code-2 spread of 0.16 to 0.57 points
       over the fine range at three corners (dline-targets in
       ``signoff/pending``).
   * - CH10
     - major
     - The CPU table counted the loop at 30 CPU minutes a corner against 61.5
       to 68.5 measured, and a detector bench co-simulating the DLL at its
       product interval would take 10 to 33 CPU minutes a run.
     - The read interval is an RTL parameter (READ_INTERVAL) that the bench
       shortens. The loop is counted at 40 CPU minutes with its cuts named,
       and its corners start first.
     - READ_INTERVAL built, at least 10 cycles. In the clean-clone CI run of
       commit 5592068 the loop bench took 25.1 / 22.1 / 36.9 CPU minutes at tt
       / ss / ff and the detector bench 152 to 308 CPU s a run. Each bench's
       CPU and CI's wall time are in the README.
   * - CH11
     - major
     - With the reference stopped, a ref_clk synchronizer on the watchdog is
       never clocked, so lock stays high and lol low (DR6).
     - The watchdog asserts the hold, lol and the clearing of lock at once,
       and only the release is synchronized.
     - Logic bench case reference_stop at tt (build/logic_tt), and the RTL unit
       bench asserts lol and the pump hold with ref_clk stopped.

The same reading found the stretch-step budget thin. Three sigma of 0.35
points plus 0.4 points of systematic error is 1.44 points at the median of 80
draws and about 1.6 at the 90th percentile. The budget is now 0.3 points of
random sigma and 0.25 of systematic error, with a static trim on each phase
where sizing within the power budget cannot reach it.

Later findings
--------------

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 26 24

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - LF1
     - blocking
     - At -40 C wale_bias settled 61 to 98% below its working current after power-up.
     - Kick sinks pgate, not joining it to nbias.
     - Row bias_start, signoff/wale_crossings.toml.
   * - LF2
     - blocking
     - wale_top loaded ph1 to ph9 with two route estimates, so turns missed the step by 5.4 to 6.1 points.
     - One estimate a phase.
     - Row top_stretch_step, signoff/wale_top.toml.
