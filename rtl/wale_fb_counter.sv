// Feedback edge counter, Gray-coded on fb_clk and read on the reference.
module wale_fb_counter (
  input  logic        fb_clk,
  input  logic        fb_rst_n,
  input  logic        ref_clk,
  input  logic        ref_rst_n,
  output logic [11:0] count       // feedback edges, ref_clk domain
);

  logic [11:0] binary;
  logic [11:0] gray;
  logic [11:0] gray_sample;
  logic [11:0] gray_ref;
  logic [11:0] binary_next;

  // FEEDBACK SIDE
  assign binary_next = binary + 12'd1;

  always_ff @(posedge fb_clk or negedge fb_rst_n)
    if (!fb_rst_n) begin
      binary <= '0;
      gray   <= '0;
    end else begin
      binary <= binary_next;
      gray   <= binary_next ^ (binary_next >> 1);
    end

  // REFERENCE SIDE
  // In lock the feedback edge sits on the rising reference edge, so the Gray
  // word is taken on the falling edge, half a period from any change. At most
  // one bit moves, so a late bit reads as the old or the new count.
  always_ff @(negedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n) gray_sample <= '0;
    else            gray_sample <= gray;

  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n) gray_ref <= '0;
    else            gray_ref <= gray_sample;

  function automatic logic [11:0] gray_to_binary(input logic [11:0] gray_word);
    gray_to_binary[11] = gray_word[11];
    for (int i = 10; i >= 0; i--) gray_to_binary[i] = gray_to_binary[i + 1] ^ gray_word[i];
  endfunction

  assign count = gray_to_binary(gray_ref);

endmodule
