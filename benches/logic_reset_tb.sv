`timescale 1ns/1ps
module logic_reset_tb;

  // With FLOATING set rst_n is never driven, so no flop is ever reset.
  parameter bit FLOATING = 1'b0;

  // INPUTS AT KNOWN VALUES
  logic       ref_clk = 1'b0;
  logic       fb_clk = 1'b0;
  logic       rst_n;
  logic       cfg_we = 1'b0;
  logic       cfg_re = 1'b0;
  logic [2:0] cfg_addr = 3'd0;
  logic [7:0] cfg_wdata = 8'd0;
  logic       wide = 1'b1;
  logic       seen_a = 1'b0;
  logic       seen_b = 1'b0;
  logic       stretch = 1'b0;

  logic [7:0] cfg_rdata;
  logic [4:0] n;
  logic [3:0] band;
  logic [3:0] icp;
  logic       hold;
  logic       preset;
  logic [3:0] vpreset;
  logic       div_rst_n;
  logic [3:0] len_a;
  logic [7:0] fine_a;
  logic [3:0] len_b;
  logic [7:0] fine_b;
  logic [2:0] thr;
  logic       thr_on_a;
  logic       thr_on_b;
  logic       clear_a;
  logic       clear_b;
  logic       detect_a;
  logic       detect_b;
  logic       stretch_en;
  logic       clk_en;
  logic       lock;
  logic       lol;

  wale_logic dut (.*);

  always #10 ref_clk = ~ref_clk;

  // The feedback clock runs a little slower than the reference, so its edges
  // walk through every phase of the reference cycle.
  always #10.3 fb_clk = ~fb_clk;

  initial begin
    if (!FLOATING) begin
      rst_n = 1'b1;
      #3 rst_n = 1'b0;
      #200 rst_n = 1'b1;
    end else begin
      #203;
    end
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
    $display("output len_a %b", len_a);
    $display("output fine_a %b", fine_a);
    $display("output len_b %b", len_b);
    $display("output fine_b %b", fine_b);
    $display("output thr %b", thr);
    $display("output thr_on_a %b", thr_on_a);
    $display("output thr_on_b %b", thr_on_b);
    $display("output clear_a %b", clear_a);
    $display("output clear_b %b", clear_b);
    $display("output detect_a %b", detect_a);
    $display("output detect_b %b", detect_b);
    $display("output stretch_en %b", stretch_en);
    $display("output clk_en %b", clk_en);
    $display("output lock %b", lock);
    $display("output lol %b", lol);
    $display("outputs 23");
    $finish;
  end

endmodule
