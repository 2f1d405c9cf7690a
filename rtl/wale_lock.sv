// Lock detector counting reference cycles free of wide PFD pulses.
module wale_lock (
  input  logic ref_clk,
  input  logic rst_n,
  input  logic wide,     // lock-window flop of the PFD
  output logic lock
);

  localparam logic [4:0] QUIET_LAST = 5'd31;  // 32 quiet cycles set lock
  localparam logic [1:0] WIDE_LAST  = 2'd3;   // four wide cycles clear it

  logic       wide_sample;
  logic [4:0] quiet_count;
  logic [1:0] wide_count;

  // WINDOW SAMPLE
  // The window flop changes just after each rising edge, so wide is taken
  // mid-cycle and the counters see it half a period (10 ns) later. The sample
  // resets high so that no cycle counts as quiet before the first real one.
  always_ff @(negedge ref_clk or negedge rst_n)
    if (!rst_n) wide_sample <= 1'b1;
    else        wide_sample <= wide;

  // CYCLE COUNTERS
  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      quiet_count <= '0;
      wide_count  <= '0;
      lock        <= 1'b0;
    end else if (wide_sample) begin
      quiet_count <= '0;
      if (wide_count == WIDE_LAST) lock <= 1'b0;
      else                         wide_count <= wide_count + 1'b1;
    end else begin
      wide_count <= '0;
      if (quiet_count == QUIET_LAST) lock <= 1'b1;
      else                           quiet_count <= quiet_count + 1'b1;
    end

endmodule
