// Detector bench controller against a line pair that reads late by code sums.
`timescale 1ns/1ps
module detector_control_tb;

  // LINE MODEL
  // Delays are counted in quarters of a fine code. The reference line reads
  // late from lock, less the threshold's codes. The slower launch edge is
  // the even one, and the odd one reads late only 20 codes further up. The
  // detect line moves a quarter code per trim code and half a code per droop
  // step of 0.05%.
  integer lock, estimate_len, estimate_fine, mismatch, carry_loss, check_shorter;
  localparam integer THRESHOLD_LOW  = 24;   // codes of threshold 2
  localparam integer THRESHOLD_HIGH = 48;   // codes of threshold 4
  localparam integer FAST_MARGIN    = 80;   // quarter codes

  logic        clk = 1'b0;
  logic        go = 1'b0;
  logic        late_ref = 1'b0, late_det = 1'b0;
  logic [15:0] status;
  logic [19:0] codes;
  logic [3:0]  start_len;
  logic [7:0]  start_fine;

  wire [3:0] len  = codes[19:16];
  wire [7:0] fine = codes[15:8];
  wire [2:0] thr  = codes[7:5];
  wire [4:0] trim = codes[4:0];
  wire [9:0] droop = status[9:0];

  // Threshold relocks are set as drops from the first lock, exact here.
  detector_control dut (
    .sense({late_det, late_ref, clk}),
    .relock_high({1'b1, 1'b1, 4'd0, 8'(THRESHOLD_HIGH)}),
    .search_setup({8'd128, check_shorter[0]}),
    .shorter_setup({8'd64, 8'd128}),
    .setup({1'b0, go, 1'b0, 4'd6, start_len, start_fine, 4'd0, 8'(THRESHOLD_LOW)}),
    .status(status),
    .codes(codes)
  );

  function automatic integer delay(input integer length, input integer code, input integer slower);
    integer value;
    value = 4 * (256 * length + code);
    if (code >= 128) value = value - 4 * carry_loss;
    if (!slower) value = value - FAST_MARGIN;
    return value;
  endfunction

  integer edge_count = 0;
  integer reference, detect;
  logic   reads_ref [4];
  logic   reads_det [4];

  // READINGS
  // A launch is taken with the codes it starts under, and its reading is
  // presented before the edge two edges later.
  always @(posedge clk) begin
    reference = delay(len, fine, edge_count % 2 == 0)
              + 4 * (thr == 3'd2 ? THRESHOLD_LOW : thr == 3'd4 ? THRESHOLD_HIGH : 0);
    detect    = delay(len, fine, edge_count % 2 == 0) + mismatch + (trim - 16) + 2 * droop;
    reads_ref[edge_count % 4] = reference >= 4 * lock;
    reads_det[edge_count % 4] = detect >= 4 * lock;
    edge_count = edge_count + 1;
    if (edge_count == 40) go = 1'b1;
  end

  always @(negedge clk)
    if (edge_count >= 2) begin
      late_ref = reads_ref[(edge_count - 2) % 4];
      late_det = reads_det[(edge_count - 2) % 4];
    end

  // RESULTS
  logic [3:0] phase_last = '0;
  always @(posedge clk) begin
    #0.1;
    if (dut.phase != phase_last) begin
      if (dut.phase == 4'd8)
        $display("lock %0d %0d", len, fine);
      if (phase_last == 4'd8)
        $display("trim %0d", trim);
      if (dut.phase == 4'd9 && phase_last == 4'd7)
        $display("relock %0d %0d", dut.level, dut.lock_fine);
      phase_last = dut.phase;
    end
    if (status[14]) begin
      $display("done %0d fail %0d edges %0d", status[14], status[15], edge_count);
      $finish;
    end
    if (edge_count > 600) begin
      $display("timeout");
      $finish;
    end
  end

  initial begin
    if (!$value$plusargs("lock=%d", lock)) lock = 2 * 256 + 122;
    if (!$value$plusargs("len=%d", estimate_len)) estimate_len = 2;
    if (!$value$plusargs("fine=%d", estimate_fine)) estimate_fine = 122;
    if (!$value$plusargs("mismatch=%d", mismatch)) mismatch = 0;
    if (!$value$plusargs("carry=%d", carry_loss)) carry_loss = 0;
    if (!$value$plusargs("check=%d", check_shorter)) check_shorter = 0;
    start_len  = estimate_len[3:0];
    start_fine = estimate_fine[7:0];
    forever #0.625 clk = ~clk;
  end

endmodule
