// Lock and loss of lock with one input and one output vector for ngspice's d_cosim.
module wale_lock_cosim (
  input  logic [3:0] in,   // {fb_clk, wide, rst_n, ref_clk}
  output logic [1:0] out   // {lol, lock}
);

  logic        ref_clk;
  logic        rst_n;
  logic        wide;
  logic        fb_clk;
  logic        ref_rst_n;
  logic        fb_rst_n;
  logic [11:0] fb_count;
  logic        watchdog;
  logic        locked;

  assign {fb_clk, wide, rst_n, ref_clk} = in;

  wale_reset_sync ref_reset (
    .clk        (ref_clk),
    .rst_n      (rst_n),
    .sync_rst_n (ref_rst_n)
  );

  wale_reset_sync fb_reset (
    .clk        (fb_clk),
    .rst_n      (rst_n),
    .sync_rst_n (fb_rst_n)
  );

  wale_fb_counter fb_counter (
    .fb_clk    (fb_clk),
    .fb_rst_n  (fb_rst_n),
    .ref_clk   (ref_clk),
    .ref_rst_n (ref_rst_n),
    .count     (fb_count)
  );

  wale_watchdog fb_watchdog (
    .ref_clk   (ref_clk),
    .ref_rst_n (ref_rst_n),
    .fb_clk    (fb_clk),
    .fb_rst_n  (fb_rst_n),
    .fired     (watchdog)
  );

  // Calibration is taken as complete and no ratio changes during the run.
  wale_lock detector (
    .ref_clk     (ref_clk),
    .rst_n       (ref_rst_n),
    .wide        (wide),
    .fb_count    (fb_count),
    .watchdog    (watchdog),
    .calibrating (1'b0),
    .restart     (1'b0),
    .lol_clear   (1'b0),
    .locked      (locked),
    .lock        (out[0]),
    .lol         (out[1])
  );

  wire unused = &{1'b0, locked, 1'b0};

endmodule
