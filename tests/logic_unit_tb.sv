`timescale 1ns/1ps
module logic_unit_tb;

  parameter real FB_PHASE = 3.0;   // ns from a reference edge to the feedback edge in lock
  parameter int  NARROW   = 0;     // 1 gives a ring whose slowest band misses N = 8 to 10
  parameter int  RECAL    = 1;     // 0 ends the run before the recal case
  parameter real GAIN     = 0.6;   // ring gain per volt relative to its frequency
  parameter int  CAL_ONLY = 0;     // 1 ends the run after calibration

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
  logic       late_ref = 1'b0;
  logic       late_det = 1'b0;
  logic       stretch = 1'b0;
  logic [4:0] n;
  logic [3:0] band;
  logic [2:0] icp;
  logic       hold;
  logic       preset;
  logic [3:0] vpreset;
  logic       div_rst_n;
  logic [3:0] len;
  logic [7:0] fine;
  logic [2:0] thr;
  logic [4:0] trim;
  logic       stretch_en;
  logic       clk_en;
  logic       lock;
  logic       lol;

  wale_logic dut (.*);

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
  // k x 1.25%. The detect line is 3% fast and each trim code adds 0.2%.
  real droop = 0.0;

  function automatic real line_ns(input logic [3:0] length, input logic [7:0] code);
    return 0.75 * (1.23 ** length) * (1.0 + 0.0017 * code) * (1.0 + droop);
  endfunction

  always #0.5 begin
    late_ref = line_ns(len, fine) * (1.0 + 0.0125 * thr) > 20.0 / n;
    late_det = line_ns(len, fine) * (0.97 + 0.002 * trim) > 20.0 / n;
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

  // STRETCH MASK
  int stretch_low = 0;
  always @(posedge ref_clk) if (dut.stretch_enable && !stretch_en && !dut.calibrating) stretch_low++;

  // HOP MONITOR
  int         hops = 0;
  logic [7:0] hop_fine;
  always @(len) begin
    #0.01;
    hops++;
    hop_fine = fine;
  end

  // DIRECTED CASES
  logic [7:0] data;
  int         cycles;
  int         low_before;
  real        error;

  task automatic check_codes(input logic [4:0] ratio, input real limit, input string label);
    error = (line_ns(len, fine) * (1.0 + 0.0125 * thr) - 20.0 / ratio) / (20.0 / ratio);
    if (error > limit || error < -limit)
      fail($sformatf("%s: line at len %0d fine %0d is %0.4f off", label, len, fine, error));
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

  initial begin
    #1 rst_n = 1'b0;
    #34 rst_n = 1'b1;

    // CALIBRATION
    cycles = 0;
    while (!dut.cal_done && cycles < 100000) begin
      @(posedge ref_clk);
      cycles++;
    end
    $display("calibration_cycles %0d", cycles);
    for (int r = 8; r <= 16; r++)
      $display("ratio %0d band %0d icp %0d len %0d fine %0d trim %0d failed %0d", r,
               dut.band_table[r - 8], dut.icp_table[r - 8], dut.len_table[r - 8],
               dut.fine_table[r - 8], dut.trim_table[r - 8], dut.failed[r - 8]);
    if (clk_en) fail("clock gate open before lock");
    if (CAL_ONLY) begin
      $display("failures = %0d", failures);
      $finish;
    end

    if (NARROW) begin
      read_reg(3'd4, data);
      if (data[3:2] != 2'b11) fail($sformatf("narrow ring: STATUS %b", data));
      if (!dut.failed[0] || dut.failed[8]) fail("narrow ring: wrong ratios failed");
      write_reg(3'd0, 8'd8);
      wait_cycles(390);
      if (lol) fail("narrow ring: lol before 8 us");
      wait_cycles(20);
      if (!lol) fail("narrow ring: no lol 8 us after the write");
      wait_cycles(600);
      if (lock) fail("narrow ring: lock shown at a failed ratio");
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
      if (dut.icp_table[r - 8] != 3'd4) fail($sformatf("ratio %0d: pump code %0d", r, dut.icp_table[r - 8]));
      if (dut.trim_table[r - 8] != 5'd15) fail($sformatf("ratio %0d: trim %0d", r, dut.trim_table[r - 8]));
    end
    check_codes(16, 0.005, "start");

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

    // RATIO WRITES WITH THE DETECTOR ON
    write_reg(3'd1, 8'b1010);
    wait_cycles(2000);
    low_before = stretch_low;
    change_ratio(15, "write 15");
    if (stretch_low - low_before != 2) fail($sformatf("write 15: stretch_en low for %0d cycles", stretch_low - low_before));
    wait_cycles(40);
    check_codes(15, 0.005, "write 15");
    change_ratio(16, "write 16");
    wait_cycles(40);
    check_codes(16, 0.005, "write 16");
    read_reg(3'd4, data);
    if (data[1]) fail("write 16: lol set");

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
    // The line is 5% slow from here on, and the DLL tracks it before the
    // next write, which must carry the offset to the new ratio.
    droop = 0.05;
    wait_cycles(32 * 40);
    check_codes(13, 0.005, "slow line tracked");
    change_ratio(8, "write 8 on a slow line");
    wait_cycles(2);
    check_codes(8, 0.01, "write 8 on a slow line");
    droop = 0.0;
    wait_cycles(32 * 40);
    read_reg(3'd4, data);
    if (!data[4]) fail("write 8 on a slow line: dll_lock clear");

    // LENGTH HOP
    // A line 20% slow walks the fine code below the bottom of its range, so
    // the DLL drops a tap. This line's code 0 is 588 codes and its taps are
    // 1.23 apart, so the hop from code 15 must land at (588 + 15) x 1.23 - 588
    // = 154 and the hop back from 240 at (588 + 240) / 1.23 - 588 = 85.
    low_before = stretch_low;
    hops       = 0;
    droop      = 0.2;
    wait_cycles(32 * 160);
    if (hops != 1 || len != dut.len_table[0] - 4'd1) fail($sformatf("hop: %0d hops to len %0d", hops, len));
    if (hop_fine < 152 || hop_fine > 156) fail($sformatf("hop: landed at fine %0d", hop_fine));
    if (stretch_low - low_before != 2) fail($sformatf("hop: stretch_en low for %0d cycles", stretch_low - low_before));
    check_codes(8, 0.005, "hop");

    low_before = stretch_low;
    droop      = 0.0;
    wait_cycles(32 * 160);
    if (hops != 2 || len != dut.len_table[0]) fail($sformatf("hop back: %0d hops to len %0d", hops, len));
    if (hop_fine < 83 || hop_fine > 87) fail($sformatf("hop back: landed at fine %0d", hop_fine));
    if (stretch_low - low_before != 2) fail($sformatf("hop back: stretch_en low for %0d cycles", stretch_low - low_before));
    check_codes(8, 0.005, "hop back");

    // WATCHDOG
    read_reg(3'd4, data);
    if (data[1:0] != 2'b01) fail($sformatf("before the watchdog: STATUS %b", data));
    wait_lock(1000, "before the watchdog");
    @(posedge ref_clk);
    ref_running = 1'b0;
    #200;
    if (lock || !lol || !hold) fail($sformatf("watchdog: lock %b lol %b hold %b", lock, lol, hold));
    #100;
    ref_running = 1'b1;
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
