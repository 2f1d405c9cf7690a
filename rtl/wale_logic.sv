// Clock generator control logic on the reference and feedback clocks.
module wale_logic (
  input  logic       ref_clk,
  input  logic       fb_clk,
  input  logic       rst_n,
  input  logic       cfg_we,
  input  logic       cfg_re,
  input  logic [2:0] cfg_addr,
  input  logic [7:0] cfg_wdata,
  output logic [7:0] cfg_rdata,
  input  logic       wide,
  input  logic       late_ref,
  input  logic       late_det,
  input  logic       stretch,
  output logic [4:0] n,
  output logic [3:0] band,
  output logic [2:0] icp,
  output logic       hold,
  output logic       preset,
  output logic [3:0] vpreset,
  output logic       div_rst_n,
  output logic [3:0] len,
  output logic [7:0] fine,
  output logic [2:0] thr,
  output logic [4:0] trim,
  output logic       stretch_en,
  output logic       clk_en,
  output logic       lock,
  output logic       lol
);

  logic [4:0] ratio;
  logic [3:0] droop;

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      ratio     <= 5'd16;
      droop     <= '0;
      cfg_rdata <= '0;
    end else begin
      if (cfg_we && cfg_addr == 3'd0 && cfg_wdata >= 8'd8 && cfg_wdata <= 8'd16) ratio <= cfg_wdata[4:0];
      if (cfg_we && cfg_addr == 3'd1) droop <= cfg_wdata[3:0];
      if (cfg_re) cfg_rdata <= (cfg_addr == 3'd0) ? {3'b000, ratio} : {4'b0000, droop};
    end

  assign n          = ratio;
  assign band       = 4'd8;
  assign icp        = 3'd4;
  assign hold       = 1'b0;
  assign preset     = 1'b0;
  assign vpreset    = 4'd5;
  assign div_rst_n  = rst_n;
  assign len        = 4'd0;
  assign fine       = 8'd128;
  assign thr        = droop[2:0];
  assign trim       = 5'd16;
  assign stretch_en = droop[3];
  assign clk_en     = 1'b0;
  assign lock       = 1'b0;
  assign lol        = 1'b0;

  wire unused = &{1'b0, fb_clk, wide, late_ref, late_det, stretch, cfg_wdata[7:5], 1'b0};

endmodule
