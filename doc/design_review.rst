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
     - Not built yet: logic bench cases with fb within 1% of ref and a 15 to
       16 write in lock, flow rows with both clocks. wale_div's own deck
       (``benches/div.sp``) changes n while running.
   * - DR2
     - blocking
     - A sense amplifier sampling a plain clock reads a line shorter than T/2
       as late, so the DLL sticks at its shortest code, and a line past 1.5T
       reads as no droop.
     - The lines carry ph0 divided by two and each sense amplifier compares
       the line output with the launch state, unambiguous from 0 to 2T. The
       start-up search steps upward and accepts late only after early.
     - Not built yet: detector bench at ff with T of 1.25 and 2.5 ns from the
       shortest code, and a 30% droop case at ss. ``benches/dline.sp`` checks
       the sense amplifier just below and just above T at tt.
   * - DR3
     - blocking
     - A ratio write leaves the lines locked to the old period. At 12 to 16
       stretch asserts at once and never releases. At 16 to 11 no droop trips
       for about 240 us.
     - Length and fine codes are stored for each ratio and loaded with N.
       Stretch requests are ignored from a write until lock returns, and the
       DLL never freezes.
     - Not built yet: logic bench cases 12 to 16 and 16 to 11 around the model.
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
     - Not built yet: a 5% step held for 100 us, stretch released within
       40 us.
   * - DR6
     - major
     - With the reference stopped, vctrl runs to ground and lock stays high.
     - A watchdog on fb_clk clears lock, sets lol and holds the pump.
     - Not built yet: logic bench case with the reference stopped and a model
       case for the held frequency. wale_cp has its hold input.
   * - DR7
     - major
     - A recal reruns the band search on the live ring, up to about 890 MHz on
       clk_tile.
     - clk_tile is held low from reset and from a recal until lock, through
       the picker's clock gate.
     - Not built yet: logic bench case for recal, picker bench case for the
       gate with no pulse under 45%.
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
     - Not built yet: model rows for bandwidth and peaking at every corner,
       logic bench calibration case.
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
calibration. Each holds for the plan as written. None of the logic it concerns
is built yet, so each stands in ``signoff/pending`` with the rule below, to be
carried into the logic and its bench.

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
     - Not built yet: logic bench case with vtile and thr changed after
       calibration.
   * - R2-2
     - major
     - One trim, taken at N = 16, serves every ratio, but N = 8 adds 1.25 ns
       of untrimmed stages. A 25 ps difference between the lines is about
       0.8 points of supply, against a 0.3 point share, so the 2.5% setting
       can trip at 1% or 4%.
     - Trim at every ratio during calibration and store nine trim codes. The
       detector bench uses the trim the logic would hold at that ratio.
     - Not built yet: detector bench with the stored trim of each ratio.
   * - R2-3
     - major
     - After an 8 to 16 write the clock doubles almost at once and the tile
       load step droops vtile, while stretch requests stay ignored for 0.64
       to 2 us until lock returns.
     - Keep stretch requests enabled through re-acquisition and mask only the
       cycles in which the line codes change.
     - Not built yet: droop case 100 ns after an 8 to 16 write.
   * - R2-4
     - major
     - A second write before lock returns is no longer 10 ns from a feedback
       edge. A 8 to 16 change can land on terminal count and load 24 or 0,
       and the loop kicks clk_tile near 950 MHz.
     - Pass n to wale_div as a held word with an update flag synchronized to
       fb_clk, and load it only when stable. The first-cut wale_div latches n
       only between its load and count 24, which is not yet that handshake.
     - Not built yet: back-to-back writes at swept feedback phases.
   * - R2-5
     - minor
     - The band search locks at each of nine ratios, so lock rises and falls
       nine times and the clock gate opens before calibration ends. A healthy
       16 to 8 write gives more than four wide pulses and sets lol.
     - Gate lock and clk_en with calibration complete, clear lock on a ratio
       write, and let wide pulses set lol only from lock or after a re-lock
       time-out.
     - Not built yet: logic bench cases for calibration and a 16 to 8 write.
