Design review
=============

The plan was reviewed before design work by reading and hand calculation, with
no circuit run. Every finding below was accepted and its fix is part of the
design. The last column names the test or run that covers it. Where that test
is not built yet, it says so, and the case stands in ``signoff/pending``.

First review
------------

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
       with the 30% droop at ss. Open: at ss and 1.25 ns one launch of two
       reads early, because a delay between 2T and 3T reads like one under T
       (``signoff/pending``). The droop bench is not built yet.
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
     - Model bench rows loop_bandwidth and peaking at three corners, and logic
       bench case gain_at_corners, passing at 0.942 to 1.047 of the design
       gain, because the calibration tries the next band where the pump code
       runs out. Open: 5.63 MHz at ss and 1.31 dB at ff, and a fourth pump
       code bit is planned (``signoff/pending``).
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
     - The first synchronizer flop is clocked on the falling edge of ph0.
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
     - Nine trim codes in the logic's calibration. The ``detector`` bench trims
       the detect line at its own period, as the logic would hold it at that
       ratio.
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
       0.80 / 1.08 to 1.16 / 0.56 to 0.58 ns shortest at tt / ss / ff). Open:
       with those runs CI took 116 of its 120 minutes, so the rows are no
       longer run by signoff (``signoff/pending``).
   * - FL7
     - blocking
     - Threshold loads beyond the selected tap switched nothing, and the
       shares ignored the supply sensitivity, so code 2 tripped at 1.65 to
       1.79% and code 4 at 3.6 to 3.9%.
     - Loads on every segment up to the tap, code k worth k x 1.25% x S, the
       timed path and code levels on vtile.
     - ``detector`` bench trips at threshold codes 2 and 4 after trim, 2.16
       to 2.86% and 4.56 to 5.21% nominally. Open: in the 36 runs of one
       clean-clone CI run, 23 trims sat at an end of the range and 10 trips
       at the 2.5% setting lay above 3.5% (worst 4.51%). Five trim bits cannot
       hold the line's mismatch within the step budget (``signoff/pending``).
   * - FL8
     - major
     - A fine step of 1.05% of the delay dithered the trip point by about one
       point.
     - A fine DAC with a step of at most 0.18% (CH2).
     - ``detector`` bench takes the worst trip over the locked fine code and
       one step either side. The fine step is 0.165% at tt and 0.265% at the
       top-bit carry at ss (``signoff/pending``).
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
     - Not built yet. It belongs with the drawn ring, checked by the vco
       bench's band steps and LVS.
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
       stretch_step. Open: the new wale_dline loads ph0 more than the dummies
       (``signoff/pending``).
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
       calibration. Open: the fine step at the carry at ss
       (``signoff/pending``).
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
     - ``loop`` bench prints the CPU minutes of every run. Open: 61.5 to
       68.5 CPU minutes a corner against 58 (``signoff/pending``).
