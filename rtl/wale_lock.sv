// Lock and sticky loss of lock on the reference clock.
module wale_lock (
  input  logic        ref_clk,
  input  logic        rst_n,
  input  logic        wide,         // lock-window flop of the PFD
  input  logic [11:0] fb_count,     // feedback edges, ref_clk domain
  input  logic        watchdog,     // set at once, released on ref_clk
  input  logic        calibrating,
  input  logic        restart,      // ratio change
  input  logic        lol_clear,
  output logic        locked,       // lock state, seen during calibration too
  output logic        lock,
  output logic        lol
);

  localparam logic [4:0]  QUIET_LAST   = 5'd31;    // 32 quiet cycles set lock
  localparam logic [1:0]  WIDE_LAST    = 2'd3;     // four wide cycles clear it
  localparam logic [5:0]  WINDOW_LAST  = 6'd63;    // count window of 64 cycles
  localparam logic [11:0] WINDOW_LOW   = 12'd63;   // a difference of two or more
  localparam logic [11:0] WINDOW_HIGH  = 12'd65;
  localparam logic [8:0]  RELOCK_LAST  = 9'd399;   // 8 us after a ratio change

  logic        wide_sample;
  logic [4:0]  quiet_count;
  logic [1:0]  wide_count;
  logic [5:0]  window_count;
  logic [11:0] window_start;
  logic [11:0] window_edges;
  logic [8:0]  relock_count;
  logic        relock_armed;
  logic        wide_error;
  logic        count_error;
  logic        watchdog_error;
  logic        relock_error;
  logic        lost;
  logic        lol_state;

  // WINDOW SAMPLE
  // The window flop changes just after each rising edge, so wide is taken
  // mid-cycle and the counters see it half a period (10 ns) later. The sample
  // resets high so that no cycle counts as quiet before the first real one.
  always_ff @(negedge ref_clk or negedge rst_n)
    if (!rst_n) wide_sample <= 1'b1;
    else        wide_sample <= wide;

  // LOSS CONDITIONS
  assign window_edges   = fb_count - window_start;
  assign wide_error     = wide_sample && wide_count == WIDE_LAST;
  assign count_error    = window_count == WINDOW_LAST
                          && (window_edges < WINDOW_LOW || window_edges > WINDOW_HIGH);
  assign watchdog_error = watchdog;
  assign lost           = locked && (wide_error || count_error || watchdog_error);
  assign relock_error   = relock_armed && relock_count == RELOCK_LAST && !locked;

  // COUNT WINDOW
  // Windows start when lock is declared, so none holds cycles slipped while
  // the loop was still pulling in.
  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      window_count <= '0;
      window_start <= '0;
    end else if (!locked || window_count == WINDOW_LAST) begin
      window_count <= '0;
      window_start <= fb_count;
    end else begin
      window_count <= window_count + 6'd1;
    end

  // LOCK STATE
  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      quiet_count <= '0;
      wide_count  <= '0;
      locked      <= 1'b0;
    end else if (restart || lost) begin
      quiet_count <= '0;
      wide_count  <= '0;
      locked      <= 1'b0;
    end else if (wide_sample || watchdog) begin
      quiet_count <= '0;
      if (wide_count != WIDE_LAST) wide_count <= wide_count + 2'd1;
    end else begin
      wide_count <= '0;
      if (quiet_count == QUIET_LAST) locked <= 1'b1;
      else                           quiet_count <= quiet_count + 5'd1;
    end

  // RELOCK TIMER
  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      relock_count <= '0;
      relock_armed <= 1'b0;
    end else if (restart) begin
      relock_count <= '0;
      relock_armed <= 1'b1;
    end else if (locked || relock_count == RELOCK_LAST) begin
      relock_armed <= 1'b0;
    end else if (relock_armed) begin
      relock_count <= relock_count + 9'd1;
    end

  // STICKY LOSS
  // A set in the same cycle as a read wins, so no loss is missed.
  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n)                                 lol_state <= 1'b0;
    else if (calibrating)                       lol_state <= 1'b0;
    else if (lost || relock_error)              lol_state <= 1'b1;
    else if (lol_clear)                         lol_state <= 1'b0;

  // OUTPUTS
  // The watchdog acts on the outputs directly, because with the reference
  // stopped the flops above are not clocked.
  assign lock = locked && !calibrating && !watchdog;
  assign lol  = !calibrating && (lol_state || (locked && watchdog));

endmodule
