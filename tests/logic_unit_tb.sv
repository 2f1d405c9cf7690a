`timescale 1ns/1ps
module logic_unit_tb;

  parameter real FB_PHASE = 3.0;   // ns from a reference edge to the feedback edge in lock
  parameter int  NARROW   = 0;     // 1 gives a ring whose slowest band misses N = 8 to 10
  parameter int  RECAL    = 1;     // 0 ends the run before the recal case
  parameter real GAIN     = 0.6;   // ring gain per volt relative to its frequency
  parameter int  CAL_ONLY = 0;     // 1 ends the run after calibration
  parameter int  READ_INTERVAL = 16;

  // DUT PORTS
  logic       ref_clk = 1'b0;
  logic       fb_clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       cfg_we = 1'b0;
  logic       cfg_re = 1'b0;
  logic [2:0] cfg_addr = '0;
  logic [7:0] cfg_wdata = '0;
  logic [7:0] cfg_rdata;
  logic       wide = 1'b1;
  logic       seen_a = 1'b0;
  logic       seen_b = 1'b0;
  logic       stretch = 1'b0;
  logic [4:0] n;
  logic [3:0] band;
  logic [3:0] icp;
  logic       hold;
  logic       preset;
  logic [3:0] vpreset;
  logic       div_rst_n;
  logic [3:0] len_a;
  logic [7:0] fine_a;
  logic [3:0] len_b;
  logic [7:0] fine_b;
  logic [2:0] thr;
  logic       thr_on_a;
  logic       thr_on_b;
  logic       clear_a;
  logic       clear_b;
  logic       detect_a;
  logic       detect_b;
  logic       stretch_en;
  logic       clk_en;
  logic       lock;
  logic       lol;

  wale_logic #(.READ_INTERVAL(READ_INTERVAL)) dut (.*);

  int failures = 0;

  task automatic fail(input string message);
    failures++;
    $display("FAIL %0t %s", $time, message);
  endtask

  // REFERENCE
  bit ref_running = 1'b1;
  always begin
    #10;
    if (ref_running) ref_clk = ~ref_clk;
  end

  // RING AND LOOP
  // The ring runs at its band's frequency at the control voltage. Once the
  // pump is released at a band that reaches N fref, the loop pulls in for 40
  // reference cycles with wide pulses and then holds fb_clk at FB_PHASE. A
  // held pump keeps the frequency.
  function automatic real ring_mhz(input logic [3:0] code, input real vctrl);
    real top;
    top = NARROW ? 1600.0 : 1100.0;
    return top * (0.935 ** code) * (1.0 + GAIN * (vctrl - 0.9));
  endfunction

  function automatic bit reachable(input logic [4:0] ratio, input logic [3:0] code);
    real error;
    error = (ring_mhz(code, 0.9) - 50.0 * ratio) / (50.0 * ratio);
    return error < 0.25 && error > -0.25;
  endfunction

  real vctrl;
  bit  loop_locked = 1'b0;
  int  pull_in = 0;
  real period;

  always @* vctrl = preset ? 0.4 + 0.1 * vpreset : 0.9;

  always @(posedge ref_clk or n or band)
    if (preset || !div_rst_n || !reachable(n, band)) begin
      pull_in     = 0;
      loop_locked = 1'b0;
    end else if (hold) begin
      pull_in = 0;
    end else if (!loop_locked) begin
      pull_in++;
      if (pull_in >= 40) loop_locked = 1'b1;
    end

  always @(negedge ref_clk) wide <= !loop_locked;

  always begin : feedback
    if (div_rst_n !== 1'b1) begin
      fb_clk = 1'b0;
      @(posedge div_rst_n);
    end else if (loop_locked) begin
      @(posedge ref_clk);
      #(FB_PHASE);
      while (loop_locked) begin
        fb_clk = 1'b1;
        #10;
        fb_clk = 1'b0;
        #10;
      end
    end else begin
      period = n * 1000.0 / ring_mhz(band, vctrl);
      fb_clk = 1'b1;
      #(period / 2);
      fb_clk = 1'b0;
      #(period / 2);
    end
  end

  // DELAY LINES
  // Taps 23% apart from 0.75 ns, fine steps of 0.17%, threshold code k adds
  // k x 1.25% while the line's thr_on is high. Line B is 2% slower than line
  // A. A line reads late between one and four periods, and seen gathers in
  // the middle of each reference cycle.
  real droop = 0.0;

  function automatic real line_ns(input logic [3:0] length, input logic [7:0] code);
    return 0.75 * (1.23 ** length) * (1.0 + 0.0017 * code) * (1.0 + droop);
  endfunction

  function automatic bit reads_late(input real delay);
    return delay > 20.0 / n && delay < 80.0 / n;
  endfunction

  always @(negedge ref_clk) begin
    seen_a <= clear_a ? 1'b0 : seen_a || reads_late(line_ns(len_a, fine_a) * (1.0 + (thr_on_a ? 0.0125 * thr : 0.0)));
    seen_b <= clear_b ? 1'b0 : seen_b || reads_late(1.02 * line_ns(len_b, fine_b) * (1.0 + (thr_on_b ? 0.0125 * thr : 0.0)));
  end

  // BUS
  task automatic write_reg(input logic [2:0] address, input logic [7:0] data);
    @(negedge ref_clk);
    cfg_we    = 1'b1;
    cfg_addr  = address;
    cfg_wdata = data;
    @(negedge ref_clk);
    cfg_we    = 1'b0;
  endtask

  task automatic read_reg(input logic [2:0] address, output logic [7:0] data);
    @(negedge ref_clk);
    cfg_re   = 1'b1;
    cfg_addr = address;
    @(negedge ref_clk);
    cfg_re   = 1'b0;
    data     = cfg_rdata;
  endtask

  task automatic wait_cycles(input int cycles);
    repeat (cycles) @(posedge ref_clk);
  endtask

  task automatic wait_lock(input int limit, input string label);
    int k;
    for (k = 0; k < limit && !lock; k++) @(posedge ref_clk);
    if (!lock) fail($sformatf("%s: no lock within %0d cycles", label, limit));
  endtask

  // WORD MONITOR
  // Every change of n, band or icp must come just after a rising fb_clk edge,
  // all three together, and after calibration it must be a stored word.
  realtime fb_rise = 0;
  always @(posedge fb_clk) fb_rise = $realtime;

  logic [11:0] word_seen = '0;
  always @(n or band or icp) begin
    #0.01;
    if (div_rst_n && $realtime - fb_rise > 1.0) fail($sformatf("word changed %0.2f ns after fb_clk", $realtime - fb_rise));
    if (dut.cal_done && !dut.calibrating && !dut.band_override
        && (band != dut.band_table[n - 8] || icp != dut.icp_table[n - 8]))
      fail($sformatf("mixed word n %0d band %0d icp %0d", n, band, icp));
    word_seen = {n, band, icp};
  end

  // RATIO WORD MONITOR
  // A word with a new ratio must leave for the divider in the cycle in which
  // both lines load, or in the one after.
  bit ratio_leaving = 1'b0;
  int ratio_words = 0;
  always @(negedge ref_clk) begin
    ratio_leaving = !dut.calibrating && dut.link.dispatch && dut.word[12:8] != dut.link.held[12:8];
    if (ratio_leaving) ratio_words++;
  end

  // CODE CHANGE MONITOR
  // A line whose codes change must have detect low in that cycle, and both
  // lines in the next one too when both change together. stretch_en must
  // follow the register once calibration is over.
  logic [11:0] codes_a_last = '0;
  logic [11:0] codes_b_last = '0;
  bit          loaded = 1'b0;
  bit          loaded_before = 1'b0;
  int          enable_drops = 0;
  bit          enable_last = 1'b0;
  int          loads = 0;
  always @(posedge ref_clk) begin
    #1;
    if ((loaded || {len_a, fine_a} != codes_a_last) && detect_a && !dut.calibrating)
      fail("line A detects while its codes change");
    if ((loaded || {len_b, fine_b} != codes_b_last) && detect_b && !dut.calibrating)
      fail("line B detects while its codes change");
    loaded_before = loaded;
    loaded        = {len_a, fine_a} != codes_a_last && {len_b, fine_b} != codes_b_last;
    if (loaded) loads++;
    if (ratio_leaving && !loaded && !loaded_before) fail("ratio word sent ahead of the lines' codes");
    codes_a_last = {len_a, fine_a};
    codes_b_last = {len_b, fine_b};
    if (dut.cal_done && !dut.calibrating && enable_last && dut.stretch_enable && !stretch_en) enable_drops++;
    enable_last = dut.stretch_enable;
  end

  // HOP MONITOR
  int         hops = 0;
  logic [7:0] hop_fine;
  always @(len_a) begin
    #0.01;
    if (!dut.line_busy) begin
      hops++;
      hop_fine = fine_a;
    end
  end

  // DIRECTED CASES
  logic [7:0] data;
  int         cycles;
  int         detect_gaps;
  real        error;
  int         load_cycle;
  int         dispatch_cycle;
  int         divider_cycle;
  logic [23:0] codes_last;

  task automatic check_line(input logic [3:0] length, input logic [7:0] code, input real skew,
                            input logic [4:0] ratio, input logic [2:0] code_thr, input real limit,
                            input string label);
    error = (skew * line_ns(length, code) * (1.0 + 0.0125 * code_thr) - 20.0 / ratio) / (20.0 / ratio);
    if (error > limit || error < -limit)
      fail($sformatf("%s: line at len %0d fine %0d is %0.4f off", label, length, code, error));
  endtask

  task automatic check_codes(input logic [4:0] ratio, input real limit, input string label);
    check_line(len_a, fine_a, 1.0, ratio, thr, limit, {label, ", A"});
    check_line(len_b, fine_b, 1.02, ratio, thr, limit, {label, ", B"});
  endtask

  task automatic change_ratio(input logic [4:0] ratio, input string label);
    write_reg(3'd0, 8'(ratio));
    @(posedge ref_clk);
    #1;
    if (lock) fail($sformatf("%s: lock still high after the write", label));
    wait_lock(1000, label);
    if (n != ratio) fail($sformatf("%s: divider at %0d", label, n));
    if (band != dut.band_table[ratio - 8]) fail($sformatf("%s: band %0d", label, band));
  endtask

  // The threshold written while calibration is at ratio 12 reaches the
  // lines only after it, as a relock of both at the new threshold.
  initial begin
    @(posedge rst_n);
    wait (dut.sequencer.ratio == 5'd12);
    write_reg(3'd1, 8'b0100);
  end

  initial begin
    #1 rst_n = 1'b0;
    #34 rst_n = 1'b1;

    // CALIBRATION
    cycles = 0;
    while (!dut.cal_done && cycles < 100000) begin
      @(posedge ref_clk);
      if (thr != 3'd0) fail("calibration: threshold moved from the latched one");
      if (detect_a || detect_b || stretch_en) fail("calibration: detection on");
      cycles++;
    end
    $display("calibration_cycles %0d", cycles);
    for (int r = 8; r <= 16; r++) begin
      $display("ratio %0d band %0d icp %0d A %0d/%0d B %0d/%0d failed %0d", r,
               dut.band_table[r - 8], dut.icp_table[r - 8], dut.len_table_a[r - 8], dut.fine_table_a[r - 8],
               dut.len_table_b[r - 8], dut.fine_table_b[r - 8], dut.failed[r - 8]);
      if (!dut.failed[r - 8]) begin
        check_line(dut.len_table_a[r - 8], dut.fine_table_a[r - 8], 1.0, 5'(r), 3'd0, 0.004, "stored, A");
        check_line(dut.len_table_b[r - 8], dut.fine_table_b[r - 8], 1.02, 5'(r), 3'd0, 0.004, "stored, B");
      end
    end
    if (clk_en) fail("clock gate open before lock");
    if (CAL_ONLY) begin
      $display("failures = %0d", failures);
      $finish;
    end

    // RATIOS NO BAND REACHES
    // A write of a ratio whose calibration failed is refused, with err set,
    // the old ratio kept and lock held.
    if (NARROW) begin
      wait_lock(2000, "narrow ring");
      read_reg(3'd4, data);
      if (data[3:2] != 2'b11) fail($sformatf("narrow ring: STATUS %b", data));
      if (!dut.failed[0] || dut.failed[8]) fail("narrow ring: wrong ratios failed");
      write_reg(3'd0, 8'd8);
      wait_cycles(3);
      read_reg(3'd0, data);
      if (data != 8'd16) fail($sformatf("narrow ring: RATIO reads %0d after a write of 8", data));
      read_reg(3'd4, data);
      if (!data[5]) fail("narrow ring: err not set by a write of 8");
      if (!data[0] || data[1]) fail($sformatf("narrow ring: STATUS %b after a write of 8", data));
      wait_cycles(600);
      if (!lock || lol || n != 5'd16 || !clk_en) fail("narrow ring: lock, divider or gate moved");
      change_ratio(11, "narrow ring, write 11");
      $display("failures = %0d", failures);
      $finish;
    end

    wait_lock(2000, "start");
    wait_cycles(2);
    if (!clk_en) fail("clock gate shut after lock");
    read_reg(3'd4, data);
    if (data[3:0] != 4'b0101) fail($sformatf("start: STATUS %b", data));
    for (int r = 8; r <= 16; r++) begin
      if (dut.failed[r - 8]) fail($sformatf("ratio %0d failed", r));
      for (int b = 0; b < 16; b++)
        if ((ring_mhz(4'(b), 0.9) - 50.0 * r) ** 2 < (ring_mhz(dut.band_table[r - 8], 0.9) - 50.0 * r) ** 2 - 1.0)
          fail($sformatf("ratio %0d: band %0d is nearer than %0d", r, b, dut.band_table[r - 8]));
      if (dut.icp_table[r - 8] != 4'd4) fail($sformatf("ratio %0d: pump code %0d", r, dut.icp_table[r - 8]));
    end
    read_reg(3'd5, data);
    if (data != {4'd0, dut.icp_table[8]}) fail($sformatf("start: PUMP reads %0d", data));

    // THRESHOLD WRITTEN DURING CALIBRATION
    if (thr != 3'd4) fail($sformatf("threshold after calibration: %0d", thr));
    wait (!dut.line_busy);
    wait_cycles(4 * READ_INTERVAL);
    check_codes(16, 0.004, "threshold after calibration");
    read_reg(3'd4, data);
    if (!data[4]) fail("threshold after calibration: dll_lock clear");

    // INVALID RATIO
    write_reg(3'd0, 8'd17);
    read_reg(3'd0, data);
    if (data != 8'd16) fail($sformatf("invalid ratio: RATIO reads %0d", data));
    read_reg(3'd4, data);
    if (!data[5]) fail("invalid ratio: err not set");
    if (!data[0]) fail("invalid ratio: lock lost");
    read_reg(3'd4, data);
    if (data[5]) fail("invalid ratio: err not cleared by the read");
    write_reg(3'd0, 8'd7);
    read_reg(3'd4, data);
    if (!data[5]) fail("invalid ratio 7: err not set");

    // THRESHOLD WRITE
    // Both lines relock in turn, and one of them detects in every cycle.
    write_reg(3'd1, 8'b1010);
    detect_gaps = 0;
    wait (dut.line_busy);
    while (dut.line_busy) begin
      @(posedge ref_clk);
      #1;
      if (!detect_a && !detect_b) detect_gaps++;
    end
    if (detect_gaps > 2) fail($sformatf("threshold write: neither line detecting for %0d cycles", detect_gaps));
    wait_cycles(4 * READ_INTERVAL);
    check_codes(16, 0.004, "threshold write");

    // RATIO WRITES WITH THE DETECTOR ON
    wait_cycles(2000);
    loads = 0;
    change_ratio(15, "write 15");
    if (loads != 1) fail($sformatf("write 15: %0d loads of both lines", loads));
    wait_cycles(40);
    check_codes(15, 0.005, "write 15");
    change_ratio(16, "write 16");
    wait_cycles(40);
    check_codes(16, 0.005, "write 16");
    read_reg(3'd4, data);
    if (data[1]) fail("write 16: lol set");

    // CODES AT DISPATCH
    // From 12 to 16 the lines must hold codes for 16 no later than the word
    // leaves. Cycles count from the edge that takes the write, and are read
    // mid-cycle. Both lines detect low only in the two cycles after the load.
    change_ratio(12, "write 12");
    wait_cycles(40);
    check_codes(12, 0.005, "write 12");
    @(negedge ref_clk);
    cfg_we = 1'b1; cfg_addr = 3'd0; cfg_wdata = 8'd16;
    codes_last     = {len_a, fine_a, len_b, fine_b};
    load_cycle     = -1;
    dispatch_cycle = -1;
    divider_cycle  = -1;
    for (int k = 0; k < 40; k++) begin
      @(negedge ref_clk);
      cfg_we = 1'b0;
      if (load_cycle < 0 && {len_a, fine_a} != codes_last[23:12] && {len_b, fine_b} != codes_last[11:0]) begin
        load_cycle = k;
        check_codes(16, 0.005, "codes at dispatch, load");
      end
      if (dispatch_cycle < 0 && dut.link.dispatch && dut.word[12:8] == 5'd16) dispatch_cycle = k;
      if (divider_cycle < 0 && n == 5'd16) divider_cycle = k;
      if (load_cycle < 0 && !detect_a && !detect_b) fail($sformatf("codes at dispatch: neither line detects in cycle %0d", k));
      if (load_cycle >= 0 && k - load_cycle < 2 && (detect_a || detect_b))
        fail($sformatf("codes at dispatch: detect high in cycle %0d after the load", k - load_cycle));
      if (load_cycle >= 0 && k - load_cycle == 2 && (!detect_a || !detect_b))
        fail("codes at dispatch: detect low in the third cycle after the load");
      codes_last = {len_a, fine_a, len_b, fine_b};
    end
    $display("ratio write timing: load %0d dispatch %0d divider %0d", load_cycle, dispatch_cycle, divider_cycle);
    if (load_cycle < 0 || dispatch_cycle < 0 || divider_cycle < 0) fail("codes at dispatch: no load, dispatch or divider change");
    else if (load_cycle != dispatch_cycle + 1 && load_cycle != dispatch_cycle)
      fail("codes at dispatch: load and dispatch not in the same cycle or one before");
    else if (divider_cycle < load_cycle) fail("codes at dispatch: divider ahead of the load");
    wait_lock(1000, "codes at dispatch");

    // BAND WRITE DURING THE CODE WORK
    // An override written while codes for 14 are worked out waits for the
    // load and leaves with ratio 14, and clearing it restores the stored band.
    write_reg(3'd0, 8'd14);
    codes_last = {len_a, fine_a, len_b, fine_b};
    write_reg(3'd3, 8'(dut.band_table[6] + 4'd1));
    write_reg(3'd2, 8'b10);
    for (int k = 0; k < 20 && {len_a, fine_a} == codes_last[23:12] && {len_b, fine_b} == codes_last[11:0]; k++) begin
      if (n != 5'd16) fail($sformatf("band write during the work: divider at %0d before the load", n));
      @(negedge ref_clk);
    end
    wait_lock(1000, "band write during the work");
    if (n != 5'd14 || band != dut.band_table[6] + 4'd1) fail($sformatf("band write during the work: n %0d band %0d", n, band));
    write_reg(3'd2, 8'b00);
    wait_cycles(8);
    if (band != dut.band_table[6]) fail($sformatf("band override cleared: band %0d", band));
    change_ratio(16, "write 16 after the override");
    if (ratio_words < 6) fail($sformatf("ratio word monitor saw %0d words", ratio_words));

    // WRITE BACK DURING THE CODE WORK
    // A write of 15 and then 16 again before the codes for 15 are ready
    // leaves the lines and the divider as they were.
    wait_cycles(40);
    loads = 0;
    write_reg(3'd0, 8'd15);
    write_reg(3'd0, 8'd16);
    wait_cycles(20);
    if (loads != 0 || n != 5'd16) fail($sformatf("write back: %0d loads, divider at %0d", loads, n));
    wait_lock(1000, "write back");

    // BACK-TO-BACK WRITES
    @(negedge ref_clk);
    cfg_we = 1'b1; cfg_addr = 3'd0; cfg_wdata = 8'd9;
    @(negedge ref_clk);
    cfg_wdata = 8'd12;
    @(negedge ref_clk);
    cfg_we = 1'b0;
    wait_lock(1000, "writes 9 and 12");
    if (n != 5'd12) fail($sformatf("writes 9 and 12: divider at %0d", n));
    wait_cycles(40);
    check_codes(12, 0.005, "writes 9 and 12");

    @(negedge ref_clk);
    cfg_we = 1'b1; cfg_addr = 3'd0; cfg_wdata = 8'd10;
    @(negedge ref_clk);
    cfg_wdata = 8'd11;
    @(negedge ref_clk);
    cfg_wdata = 8'd13;
    @(negedge ref_clk);
    cfg_we = 1'b0;
    wait_lock(1000, "writes 10, 11 and 13");
    if (n != 5'd13) fail($sformatf("writes 10, 11 and 13: divider at %0d", n));

    // SUPPLY MOVED AFTER CALIBRATION
    // The lines are 5% slow from here on, and the DLLs track it before the
    // next write, which must carry the offset of each line to the new ratio.
    droop = 0.05;
    wait_cycles(2 * READ_INTERVAL * 50);
    check_codes(13, 0.005, "slow line tracked");
    change_ratio(8, "write 8 on a slow line");
    wait_cycles(4);
    check_codes(8, 0.01, "write 8 on a slow line");
    droop = 0.0;
    wait_cycles(2 * READ_INTERVAL * 50);
    read_reg(3'd4, data);
    if (!data[4]) fail("write 8 on a slow line: dll_lock clear");

    // LENGTH HOP
    // Lines 20% slow walk the fine code below the bottom of its range, so
    // each DLL drops a tap. This line's code 0 is 588 codes and its taps are
    // 1.23 apart, so line A's hop from code 15 must land at
    // (588 + 15) x 1.23 - 588 = 154 and the hop back from 240 at
    // (588 + 240) / 1.23 - 588 = 85.
    hops  = 0;
    droop = 0.2;
    wait_cycles(2 * READ_INTERVAL * 160);
    if (hops != 1 || len_a != dut.len_table_a[0] - 4'd1) fail($sformatf("hop: %0d hops to len %0d", hops, len_a));
    if (hop_fine < 152 || hop_fine > 156) fail($sformatf("hop: landed at fine %0d", hop_fine));
    check_codes(8, 0.005, "hop");

    droop = 0.0;
    wait_cycles(2 * READ_INTERVAL * 160);
    if (hops != 2 || len_a != dut.len_table_a[0]) fail($sformatf("hop back: %0d hops to len %0d", hops, len_a));
    if (hop_fine < 83 || hop_fine > 87) fail($sformatf("hop back: landed at fine %0d", hop_fine));
    check_codes(8, 0.005, "hop back");
    if (enable_drops != 0) fail($sformatf("stretch_en dropped in %0d cycles", enable_drops));

    // THRESHOLD OF ZERO
    // Code 0 turns detection off, and it stays off after a write of 2 until
    // both lines have relocked with their threshold.
    write_reg(3'd1, 8'b1000);
    wait_cycles(3);
    if (stretch_en) fail("threshold 0: stretch_en high");
    wait (!dut.line_busy);
    wait_cycles(4 * READ_INTERVAL);
    write_reg(3'd1, 8'b1010);
    wait_cycles(3);
    if (stretch_en || !dut.line_busy) fail("threshold 0 to 2: stretch_en high or no relock");
    wait (!dut.line_busy);
    wait_cycles(3);
    if (!stretch_en) fail("threshold 0 to 2: stretch_en low after the relock");
    wait_cycles(4 * READ_INTERVAL);
    check_codes(8, 0.004, "threshold 0 to 2");

    // WATCHDOG
    // With the reference stopped, lock, lol and the pump hold move without a
    // reference edge, and their release waits for the reference.
    read_reg(3'd4, data);
    if (data[1:0] != 2'b01) fail($sformatf("before the watchdog: STATUS %b", data));
    wait_lock(1000, "before the watchdog");
    @(posedge ref_clk);
    #1 ref_running = 1'b0;
    #200;
    if (lock || !lol || !hold) fail($sformatf("watchdog: lock %b lol %b hold %b", lock, lol, hold));
    #100;
    ref_running = 1'b1;
    @(posedge ref_clk);
    #1;
    if (!hold) fail("watchdog: pump released on the first reference edge");
    wait_cycles(20);
    if (lock || !lol) fail($sformatf("after the watchdog: lock %b lol %b", lock, lol));
    if (hold) fail("after the watchdog: pump still held");
    read_reg(3'd4, data);
    if (!data[1]) fail("after the watchdog: STATUS lol clear");
    read_reg(3'd4, data);
    if (data[1]) fail("after the watchdog: lol not cleared by the read");

    // RECAL
    if (!RECAL) begin
      $display("failures = %0d", failures);
      $finish;
    end
    write_reg(3'd2, 8'd1);
    wait_cycles(3);
    if (clk_en || lock || lol) fail("recal: clock gate, lock or lol high");
    cycles = 0;
    while (!dut.cal_done && cycles < 100000) begin
      @(posedge ref_clk);
      if (clk_en || lock || lol) fail("recal: output high during calibration");
      if (thr != 3'd2) fail("recal: threshold moved from the latched one");
      cycles++;
    end
    wait_lock(2000, "after recal");
    if (n != 5'd8) fail($sformatf("after recal: divider at %0d", n));
    wait_cycles(2);
    if (!clk_en) fail("after recal: clock gate shut");

    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #5ms;
    fail("time-out");
    $display("failures = %0d", failures);
    $finish;
  end

endmodule

module detector_unit_tb;

  parameter int READ_INTERVAL = 10;

  // DUT PORTS
  logic             ref_clk = 1'b0;
  logic             rst_n = 1'b1;
  logic             seen_a = 1'b0;
  logic             seen_b = 1'b0;
  logic             track = 1'b0;
  logic             acquire = 1'b0;
  logic             load = 1'b0;
  logic [3:0]       load_len_a = '0;
  logic [7:0]       load_fine_a = '0;
  logic [3:0]       load_len_b = '0;
  logic [7:0]       load_fine_b = '0;
  logic [3:0]       len_a;
  logic [7:0]       fine_a;
  logic [3:0]       len_b;
  logic [7:0]       fine_b;
  logic             thr_on_a;
  logic             thr_on_b;
  logic             clear_a;
  logic             clear_b;
  logic             detect_a;
  logic             detect_b;
  logic             busy;
  logic             failed;
  logic             dll_lock;
  logic [7:0][12:0] tap_ratio;
  logic [7:0][12:0] tap_inverse;

  wale_detector #(.READ_INTERVAL(READ_INTERVAL)) dut (.*);

  int failures = 0;

  task automatic fail(input string message);
    failures++;
    $display("FAIL %0t %s", $time, message);
  endtask

  always #10 ref_clk = ~ref_clk;

  // LINES
  // Taps 23% apart from 0.75 ns, fine steps of 0.17%, a 2.5% threshold. Line
  // B is 2% slower than line A. A line reads late when its delay lies
  // between one and four periods, and seen gathers mid-cycle.
  real period = 1.6;
  real droop_a = 0.0;
  real droop_b = 0.0;
  bit  force_b = 1'b0;

  function automatic real line_ns(input logic [3:0] length, input logic [7:0] code, input logic thr_on,
                                  input real skew);
    return 0.75 * (1.23 ** length) * (1.0 + 0.0017 * code) * (thr_on ? 1.025 : 1.0) * (1.0 + skew);
  endfunction

  function automatic bit reads_late(input real delay);
    return delay > period && delay < 4.0 * period;
  endfunction

  always @(negedge ref_clk) begin
    seen_a <= clear_a ? 1'b0 : seen_a || reads_late(line_ns(len_a, fine_a, thr_on_a, droop_a));
    seen_b <= clear_b ? 1'b0 : seen_b || force_b || reads_late(line_ns(len_b, fine_b, thr_on_b, 0.02 + droop_b));
  end

  // CYCLE RECORD
  int cycle = 0;
  always @(posedge ref_clk) cycle++;

  int         opened_a[$];
  int         opened_b[$];
  logic       thr_on_a_last = 1'b0;
  logic       thr_on_b_last = 1'b0;
  always @(posedge ref_clk) begin
    #1;
    if (!busy && thr_on_a && !thr_on_a_last) opened_a.push_back(cycle);
    if (!busy && thr_on_b && !thr_on_b_last) opened_b.push_back(cycle);
    thr_on_a_last = thr_on_a;
    thr_on_b_last = thr_on_b;
  end

  task automatic check_lock(input string label);
    real error_a;
    real error_b;
    error_a = line_ns(len_a, fine_a, 1'b1, droop_a) / period - 1.0;
    error_b = line_ns(len_b, fine_b, 1'b1, 0.02 + droop_b) / period - 1.0;
    if (error_a > 0.004 || error_a < -0.004 || error_b > 0.004 || error_b < -0.004)
      fail($sformatf("%s: A at %0d/%0d is %0.4f off, B at %0d/%0d is %0.4f off", label,
                     len_a, fine_a, error_a, len_b, fine_b, error_b));
  endtask

  // WINDOW SEQUENCE
  // From the cycle in which thr_on_a rises: thr_on_a for five cycles, detect_a
  // low for six, both clears in cycles 0 and 5, line A's codes new from
  // cycle 5, and line B untouched.
  task automatic check_window(input string label);
    logic [11:0] codes_before;
    logic [11:0] b_before;
    string       trace;
    @(posedge thr_on_a);
    codes_before = {len_a, fine_a};
    b_before     = {len_b, fine_b};
    trace        = "";
    for (int k = 0; k < READ_INTERVAL; k++) begin
      trace = {trace, $sformatf(" %0d%0d%0d%0d%0d", thr_on_a, detect_a, clear_a, clear_b, detect_b)};
      if (thr_on_a != (k < 5) || detect_a != (k >= 6) || clear_a != (k == 0 || k == 5)
          || clear_b != (k == 0 || k == 5) || !detect_b || thr_on_b)
        fail($sformatf("%s: cycle %0d of the window", label, k));
      if (({len_a, fine_a} != codes_before) != (k >= 5)) fail($sformatf("%s: A's codes in cycle %0d", label, k));
      if ({len_b, fine_b} != b_before) fail($sformatf("%s: B's codes moved in cycle %0d", label, k));
      @(posedge ref_clk);
      #1;
    end
    $display("window%s", trace);
  endtask

  int first_open;
  logic [11:0] held;

  initial begin
    #1 rst_n = 1'b0;
    #2;
    if (!clear_a || !clear_b || detect_a || detect_b || thr_on_a || thr_on_b || busy)
      fail("reset: controls");
    #30 rst_n = 1'b1;

    // SEARCH
    repeat (3) @(posedge ref_clk);
    #1 acquire = 1'b1;
    track = 1'b1;
    @(posedge ref_clk);
    #1 acquire = 1'b0;
    if (!busy || !thr_on_a || detect_a || detect_b) fail("search: start");
    while (busy) @(posedge ref_clk);
    $display("search ends at cycle %0d, A %0d/%0d, B %0d/%0d, taps %0d %0d", cycle, len_a, fine_a,
             len_b, fine_b, tap_ratio[len_a - 1], tap_inverse[len_a - 1]);
    if (failed) fail("search: failed");
    check_lock("search");

    // TURNS
    repeat (20 * READ_INTERVAL) @(posedge ref_clk);
    check_lock("tracking");
    if (!dll_lock) fail("tracking: dll_lock low");
    check_window("window");
    opened_a.delete();
    opened_b.delete();
    repeat (8 * READ_INTERVAL) @(posedge ref_clk);
    for (int k = 1; k < opened_a.size(); k++)
      if (opened_a[k] - opened_a[k - 1] != 2 * READ_INTERVAL)
        fail($sformatf("turns: A's windows %0d cycles apart", opened_a[k] - opened_a[k - 1]));
    if (opened_a.size() < 3 || opened_b.size() < 3
        || (opened_b[0] - opened_a[0] != READ_INTERVAL && opened_a[0] - opened_b[0] != READ_INTERVAL))
      fail($sformatf("turns: %0d and %0d windows", opened_a.size(), opened_b.size()));

    // POSTPONEMENT LIMIT
    // With line B late throughout, A's windows wait eight turns and the ninth
    // is taken, so A steps once in ten turns and B once in the same ten.
    @(posedge thr_on_b);
    force_b = 1'b1;
    opened_a.delete();
    opened_b.delete();
    repeat (45 * READ_INTERVAL) @(posedge ref_clk);
    force_b = 1'b0;
    for (int k = 1; k < opened_a.size(); k++)
      if (opened_a[k] - opened_a[k - 1] != 10 * READ_INTERVAL)
        fail($sformatf("postponement: A's windows %0d cycles apart", opened_a[k] - opened_a[k - 1]));
    if (opened_a.size() < 4) fail($sformatf("postponement: %0d windows of A", opened_a.size()));
    $display("postponed windows of A %0d cycles apart", opened_a.size() > 1 ? opened_a[1] - opened_a[0] : 0);

    // DROP IN THE WINDOW
    // B reads late only in the first gathering cycle of A's window, so A
    // keeps its codes and takes the next turn too.
    repeat (40 * READ_INTERVAL) @(posedge ref_clk);
    @(posedge thr_on_a);
    held = {len_a, fine_a};
    @(posedge ref_clk);
    #1 force_b = 1'b1;
    @(posedge ref_clk);
    #1 force_b = 1'b0;
    opened_a.delete();
    opened_b.delete();
    repeat (6) @(posedge ref_clk);
    #1;
    if ({len_a, fine_a} != held) fail("drop: A's codes moved");
    repeat (2 * READ_INTERVAL) @(posedge ref_clk);
    if (opened_a.size() != 1 || opened_b.size() != 1 || opened_b[0] - opened_a[0] != READ_INTERVAL)
      fail($sformatf("drop: %0d windows of A and %0d of B after it", opened_a.size(), opened_b.size()));

    // LOAD
    repeat (3 * READ_INTERVAL + 2) @(posedge ref_clk);
    #1;
    load_len_a = len_a; load_fine_a = fine_a + 8'd3; load_len_b = len_b; load_fine_b = fine_b - 8'd3;
    load = 1'b1;
    @(posedge ref_clk);
    #1 load = 1'b0;
    if ({len_a, fine_a, len_b, fine_b} != {load_len_a, load_fine_a, load_len_b, load_fine_b}) fail("load: codes");
    if (detect_a || detect_b || thr_on_a || thr_on_b) fail("load: first cycle");
    @(posedge ref_clk);
    #1;
    if (detect_a || detect_b) fail("load: second cycle");
    @(posedge ref_clk);
    #1;
    if (!detect_a || !detect_b) fail("load: third cycle");

    repeat (20 * 2 * READ_INTERVAL) @(posedge ref_clk);
    check_lock("after the load");

    // HELD STEP
    // A 20% slower supply on both lines makes both read late, and after eight
    // postponements both track it through a length hop.
    droop_a = 0.2;
    droop_b = 0.2;
    repeat (300 * 2 * READ_INTERVAL) @(posedge ref_clk);
    check_lock("slow supply");

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
