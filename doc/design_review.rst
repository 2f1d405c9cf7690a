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
