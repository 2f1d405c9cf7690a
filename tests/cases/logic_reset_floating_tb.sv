`timescale 1ns/1ps
module logic_reset_tb;

  // INPUTS AT KNOWN VALUES BUT RESET
  logic       ref_clk = 1'b0;
  logic       fb_clk = 1'b0;
  logic       rst_n;
  logic       cfg_we = 1'b0;
  logic       cfg_re = 1'b0;
  logic [2:0] cfg_addr = 3'd0;
  logic [7:0] cfg_wdata = 8'd0;
  logic       wide = 1'b1;
  logic       late_ref = 1'b0;
  logic       late_det = 1'b0;
  logic       stretch = 1'b0;

  logic [7:0] cfg_rdata;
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

  always #10 ref_clk = ~ref_clk;

  // The feedback clock runs a little slower than the reference, so its edges
  // walk through every phase of the reference cycle.
  always #10.3 fb_clk = ~fb_clk;

  // rst_n is left floating, so no flop is ever reset.
  initial begin
    #203;
    repeat (40) @(posedge ref_clk);
    #5;
    $display("output cfg_rdata %b", cfg_rdata);
    $display("output n %b", n);
    $display("output band %b", band);
    $display("output icp %b", icp);
    $display("output hold %b", hold);
    $display("output preset %b", preset);
    $display("output vpreset %b", vpreset);
    $display("output div_rst_n %b", div_rst_n);
    $display("output len %b", len);
    $display("output fine %b", fine);
    $display("output thr %b", thr);
    $display("output trim %b", trim);
    $display("output stretch_en %b", stretch_en);
    $display("output clk_en %b", clk_en);
    $display("output lock %b", lock);
    $display("output lol %b", lol);
    $display("outputs 16");
    $finish;
  end

endmodule
