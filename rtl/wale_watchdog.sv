// Feedback-clock watchdog on the reference edges.
module wale_watchdog (
  input  logic ref_clk,
  input  logic ref_rst_n,
  input  logic fb_clk,
  input  logic fb_rst_n,
  output logic fired      // set at once, released on ref_clk
);

  // The flag rises on the third fb_clk edge with no reference edge seen. With
  // the two synchronizer flops that is five or six fb_clk cycles after the
  // last reference edge, so at least four whole cycles have gone without one.
  // A false alarm would need fb_clk at three times the reference.
  localparam logic [2:0] MISSED_LAST = 3'd2;
  localparam logic [2:0] SEEN_LAST   = 3'd3;  // released after four reference edges

  logic [1:0] ref_count;    // Gray
  logic [1:0] count_sync;
  logic [1:0] count_last;
  logic       ref_edge;
  logic [2:0] missed;
  logic [2:0] seen;
  logic       missing;      // fb_clk domain
  logic       missing_next;
  logic       alarm;        // copy of missing, used only as an asynchronous set
  logic [1:0] release_stage;

  // REFERENCE COUNT
  // In lock the fb_clk edges sample at the reference edges, so a single
  // toggle can be seen a cycle late and then cancel the next one, which reads
  // as a missed edge. A two-bit Gray count of reference edges shows two edges
  // in one fb_clk cycle as a change, and moves one bit at a time across the
  // synchronizer.
  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n) ref_count <= 2'b00;
    else            ref_count <= {ref_count[0], ~ref_count[1]};

  wale_sync #(.WIDTH(2)) count_synchronizer (
    .clk   (fb_clk),
    .rst_n (fb_rst_n),
    .in    (ref_count),
    .out   (count_sync)
  );

  // MISSING EDGES
  // Once set, the flag stays up until four reference edges have been seen,
  // so that the reference side has taken it before it falls.
  assign ref_edge = count_sync != count_last;

  always_comb begin
    missing_next = missing;
    if (!missing) missing_next = !ref_edge && missed == MISSED_LAST;
    else if (ref_edge && seen == SEEN_LAST) missing_next = 1'b0;
  end

  always_ff @(posedge fb_clk or negedge fb_rst_n)
    if (!fb_rst_n) begin
      count_last <= 2'b00;
      missed     <= '0;
      seen       <= '0;
      missing    <= 1'b0;
      alarm      <= 1'b0;
    end else begin
      count_last <= count_sync;
      missing    <= missing_next;
      alarm      <= missing_next;
      if (ref_edge)                   missed <= '0;
      else if (missed != MISSED_LAST) missed <= missed + 3'd1;

      if (!missing)      seen <= '0;
      else if (ref_edge && seen != SEEN_LAST) seen <= seen + 3'd1;
    end

  // REFERENCE SIDE
  // With the reference stopped a ref_clk synchronizer is never clocked, so
  // the flag is set by an fb_clk flop directly and only its release passes
  // through two ref_clk flops, like a reset.
  always_ff @(posedge ref_clk or posedge alarm)
    if (alarm) release_stage <= 2'b11;
    else       release_stage <= {release_stage[0], 1'b0};

  assign fired = release_stage[1];

endmodule
