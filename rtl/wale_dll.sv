// Bang-bang DLL on the reference delay line.
module wale_dll (
  input  logic             ref_clk,
  input  logic             rst_n,
  input  logic             late,         // reference sense amplifier, synchronized
  input  logic             track,
  input  logic             load,
  input  logic [3:0]       load_len,
  input  logic [7:0]       load_fine,
  input  logic [7:0][12:0] tap_ratio,    // tap k + 1 over tap k, 2^12 units
  input  logic [7:0][12:0] tap_inverse,  // tap k over tap k + 1
  output logic [3:0]       len,
  output logic [7:0]       fine,
  output logic             hop,          // length moves at the next edge
  output logic             dll_lock
);

  localparam logic [4:0]        UPDATE_LAST = 5'd31;    // one update in 32 cycles
  localparam logic [3:0]        LEN_LAST    = 4'd8;
  localparam logic signed [9:0] FINE_LOW    = 10'sd16;  // hop below this code
  localparam logic signed [9:0] FINE_HIGH   = 10'sd239; // hop above this code
  localparam logic [2:0]        FLIP_LAST   = 3'd4;     // locked while a flip is this recent
  localparam logic [10:0]       FINE_BASE   = 11'd617;  // code 0 in fine codes

  logic [4:0]         update_count;
  logic               update;
  logic signed [9:0]  fine_next;
  logic signed [12:0] fine_hopped;
  logic [3:0]         len_hopped;
  logic [2:0]         len_below;
  logic [12:0]        hop_coefficient;
  logic [10:0]        base_next;
  logic [11:0]        hop_codes;
  logic signed [12:0] fine_matched;
  logic               late_last;
  logic [2:0]         since_flip;

  // NEXT CODE
  // Near either end of the fine range the line moves one tap. The delay goes
  // as 617 + f, so the new code is (617 + f) times the tap ratio of the pair
  // being crossed, less 617.
  assign update    = track && update_count == UPDATE_LAST;
  assign fine_next = late ? $signed({2'b00, fine}) - 10'sd1 : $signed({2'b00, fine}) + 10'sd1;
  assign len_below = 3'(len - 4'd1);

  assign hop_coefficient = fine_next > FINE_HIGH ? tap_inverse[len[2:0]] : tap_ratio[len_below];
  assign base_next       = 11'($signed({2'b00, FINE_BASE}) + 13'(fine_next));
  assign hop_codes       = 12'((24'(base_next) * 24'(hop_coefficient) + 24'd2048) >> 12);
  assign fine_matched    = $signed({1'b0, hop_codes}) - $signed({2'b00, FINE_BASE});

  always_comb begin
    len_hopped  = len;
    fine_hopped = 13'(fine_next);
    if (fine_next > FINE_HIGH && len != LEN_LAST) begin
      len_hopped  = len + 4'd1;
      fine_hopped = fine_matched;
    end else if (fine_next < FINE_LOW && len != 4'd0) begin
      len_hopped  = len - 4'd1;
      fine_hopped = fine_matched;
    end
    if (fine_hopped < 0)   fine_hopped = 13'sd0;
    if (fine_hopped > 255) fine_hopped = 13'sd255;
  end

  assign hop = update && len_hopped != len;

  // CODES
  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      update_count <= '0;
      len          <= '0;
      fine         <= 8'd128;
    end else if (load) begin
      update_count <= '0;
      len          <= load_len;
      fine         <= load_fine;
    end else if (track) begin
      update_count <= update_count + 5'd1;
      if (update) begin
        len  <= len_hopped;
        fine <= fine_hopped[7:0];
      end
    end

  // LOCK FLAG
  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      late_last  <= 1'b0;
      since_flip <= FLIP_LAST;
    end else if (load || !track) begin
      late_last  <= late;
      since_flip <= FLIP_LAST;
    end else if (update) begin
      late_last <= late;
      if (late != late_last)            since_flip <= '0;
      else if (since_flip != FLIP_LAST) since_flip <= since_flip + 3'd1;
    end

  assign dll_lock = track && since_flip != FLIP_LAST;

endmodule
