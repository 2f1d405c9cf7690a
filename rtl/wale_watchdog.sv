// Feedback-clock watchdog on the reference edges.
module wale_watchdog (
  input  logic ref_clk,
  input  logic ref_rst_n,
  input  logic fb_clk,
  input  logic fb_rst_n,
  output logic fired      // fb_clk domain
);

  // The flag rises on the third fb_clk edge with no reference edge seen. With
  // the two synchronizer flops that is five or six fb_clk cycles after the
  // last reference edge, so at least four whole cycles have gone without one.
  // A false alarm would need fb_clk at three times the reference.
  localparam logic [2:0] MISSED_LAST = 3'd2;
  localparam logic [2:0] SEEN_LAST   = 3'd3;  // released after four reference edges

  logic       ref_toggle;
  logic       toggle_sync;
  logic       toggle_last;
  logic       ref_edge;
  logic [2:0] missed;
  logic [2:0] seen;

  // REFERENCE TOGGLE
  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n) ref_toggle <= 1'b0;
    else            ref_toggle <= ~ref_toggle;

  wale_sync toggle_synchronizer (
    .clk   (fb_clk),
    .rst_n (fb_rst_n),
    .in    (ref_toggle),
    .out   (toggle_sync)
  );

  // MISSING EDGES
  // Once fired, the flag stays up until four reference edges have been seen,
  // so that the reference side has clocked it through its synchronizer before
  // it falls.
  assign ref_edge = toggle_sync ^ toggle_last;

  always_ff @(posedge fb_clk or negedge fb_rst_n)
    if (!fb_rst_n) begin
      toggle_last <= 1'b0;
      missed      <= '0;
      seen        <= '0;
      fired       <= 1'b0;
    end else begin
      toggle_last <= toggle_sync;
      if (ref_edge)                  missed <= '0;
      else if (missed != MISSED_LAST) missed <= missed + 3'd1;

      if (!fired) begin
        seen <= '0;
        if (!ref_edge && missed == MISSED_LAST) fired <= 1'b1;
      end else if (ref_edge) begin
        if (seen == SEEN_LAST) fired <= 1'b0;
        else                   seen  <= seen + 3'd1;
      end
    end

endmodule
