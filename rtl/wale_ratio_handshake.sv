// Ratio, band and pump code carried to the feedback clock as one word.
module wale_ratio_handshake #(
  parameter logic [4:0] RESET_N    = 5'd16,
  parameter logic [3:0] RESET_BAND = 4'd8,
  parameter logic [3:0] RESET_ICP  = 4'd4
) (
  input  logic        ref_clk,
  input  logic        ref_rst_n,
  input  logic        fb_clk,
  input  logic        fb_rst_n,
  input  logic [12:0] word,       // {n, band, icp}, latest value
  input  logic        update,     // send word once the link is free
  input  logic        wait_word,  // keep an update waiting
  output logic        idle,       // nothing waiting and the last word acknowledged
  output logic        free,       // last word acknowledged
  output logic [4:0]  n,          // fb_clk domain
  output logic [3:0]  band,       // fb_clk domain
  output logic [3:0]  icp         // fb_clk domain
);

  logic        pending;
  logic        dispatch;     // word taken this cycle
  logic        request;
  logic        acknowledge;
  logic        acknowledge_sync;
  logic        request_sync;
  logic [12:0] held;

  // REFERENCE SIDE
  // A word written while a transfer is out, or while wait_word is high,
  // waits here, and the newest one is sent when both have cleared.
  assign free     = request == acknowledge_sync;
  assign dispatch = (pending || update) && free && !wait_word;
  assign idle     = !pending && free;

  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n) begin
      pending <= 1'b0;
      request <= 1'b0;
      held    <= {RESET_N, RESET_BAND, RESET_ICP};
    end else if (dispatch) begin
      pending <= 1'b0;
      request <= ~request;
      held    <= word;
    end else if (update) begin
      pending <= 1'b1;
    end

  wale_sync acknowledge_synchronizer (
    .clk   (ref_clk),
    .rst_n (ref_rst_n),
    .in    (acknowledge),
    .out   (acknowledge_sync)
  );

  // FEEDBACK SIDE
  // held is stable for at least one fb_clk cycle before the synchronized
  // request moves, so its path into n, band and icp is a multicycle path.
  wale_sync request_synchronizer (
    .clk   (fb_clk),
    .rst_n (fb_rst_n),
    .in    (request),
    .out   (request_sync)
  );

  always_ff @(posedge fb_clk or negedge fb_rst_n)
    if (!fb_rst_n) begin
      acknowledge <= 1'b0;
      n           <= RESET_N;
      band        <= RESET_BAND;
      icp         <= RESET_ICP;
    end else if (request_sync != acknowledge) begin
      acknowledge <= request_sync;
      {n, band, icp} <= held;
    end

endmodule
