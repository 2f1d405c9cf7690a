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

  localparam logic [4:0]         RATIO_FIRST = 5'd8;
  localparam logic [3:0]         LEN_LAST    = 4'd8;
  localparam logic signed [13:0] FINE_LOW    = 14'sd16;   // as the DLL's hop points
  localparam logic signed [13:0] FINE_HIGH   = 14'sd239;

  // A fine code adds a fixed share of the line's delay at code 0, about
  // 1/617 at every length (the full code adds 41%), so a line at code f
  // has a delay in proportion to 617 + f.
  localparam int FINE_BASE = 617;

  // 2^18 / base for bases from 617 to 1128, in segments of eight
  function automatic logic [9:0] base_reciprocal(input logic [10:0] base);
    logic [10:0] segment;
    segment = base < 11'(FINE_BASE) ? 11'd0 : (base - 11'(FINE_BASE)) >> 3;
    base_reciprocal = 10'd232;
    for (int k = 0; k < 64; k++)
      if (segment == 11'(k)) base_reciprocal = 10'((2 ** 18 + (FINE_BASE + 8 * k + 4) / 2) / (FINE_BASE + 8 * k + 4));
  endfunction

  logic               ref_rst_n;
  logic               fb_rst_n;
  logic               late_ref_sync;
  logic               late_det_sync;
  logic [11:0]        fb_count;
  logic               watchdog;

  logic               lock_state;
  logic               lock_raw;
  logic               restart;

  logic               calibrating;
  logic               finish;
  logic               cal_done;
  logic               cal_fail;
  logic               seq_hold;
  logic [11:0]        seq_word;
  logic               seq_update;
  logic               seq_restart;
  logic [3:0]         seq_len;
  logic [7:0]         seq_fine;
  logic               seq_thr;
  logic [4:0]         seq_trim;
  logic [8:0][3:0]    band_table;
  logic [8:0][2:0]    icp_table;
  logic [8:0][3:0]    len_table;
  logic [8:0][7:0]    fine_table;
  logic [7:0][12:0]   tap_ratio;
  logic [7:0][12:0]   tap_inverse;
  logic [8:0][4:0]    trim_table;
  logic [8:0]         failed;

  logic [4:0]         ratio;
  logic [3:0]         ratio_index;
  logic               ratio_change;
  logic [2:0]         thr_value;
  logic               stretch_enable;
  logic               recal;
  logic               band_override;
  logic [3:0]         band_value;
  logic               band_change;
  logic               lol_clear;
  logic [3:0]         band_live;

  logic [11:0]        word;
  logic               word_update;
  logic               dispatch;
  logic               link_idle;
  logic [3:0]         word_index;

  logic [4:0]         line_ratio;
  logic [3:0]         line_index;
  logic               line_fresh;
  logic               line_load;
  logic               line_change_last;
  logic [4:0]         trim_live;
  logic               dll_load;
  logic [3:0]         dll_load_len;
  logic [7:0]         dll_load_fine;
  logic               dll_hop;
  logic               dll_lock;
  logic [10:0]        base_left;
  logic [10:0]        base_live;
  logic [10:0]        base_new;
  logic signed [4:0]  hop_count;
  logic [2:0]         len_below;
  logic               carry_valid;
  logic [12:0]        carry_coefficient;
  logic [11:0]        carry_codes;      // 617 plus the live code at the stored length
  logic signed [13:0] fine_offset;
  logic signed [24:0] drift_next;
  logic signed [24:0] drift_share;    // 2^18 times the drifted delay share
  logic signed [36:0] offset_wide;
  logic signed [13:0] offset_scaled;
  logic signed [13:0] fine_target;
  logic [3:0]         target_len;
  logic [2:0]         target_below;
  logic [10:0]        target_base;
  logic [12:0]        target_coefficient;
  logic [11:0]        target_codes;
  logic [7:0]         target_fine;

  // RESETS AND SYNCHRONIZERS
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

  wale_sync #(.WIDTH(2)) late_synchronizer (
    .clk   (ref_clk),
    .rst_n (ref_rst_n),
    .in    ({late_ref, late_det}),
    .out   ({late_ref_sync, late_det_sync})
  );

  // FEEDBACK MONITORS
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

  // LOCK
  // A ratio written during calibration waits for the end of it, so only the
  // sequencer restarts the lock search then.
  assign restart = seq_restart || (ratio_change && !calibrating);

  wale_lock lock_detector (
    .ref_clk     (ref_clk),
    .rst_n       (ref_rst_n),
    .wide        (wide),
    .fb_count    (fb_count),
    .watchdog    (watchdog),
    .calibrating (calibrating),
    .restart     (restart),
    .lol_clear   (lol_clear),
    .locked      (lock_state),
    .lock        (lock_raw),
    .lol         (lol)
  );

  // A ratio that calibration could not place never shows lock.
  assign lock = lock_raw && !failed[ratio_index];

  // CALIBRATION
  wale_calibration sequencer (
    .ref_clk     (ref_clk),
    .rst_n       (ref_rst_n),
    .recal       (recal),
    .fb_count    (fb_count),
    .link_idle   (link_idle),
    .locked      (lock_state),
    .late_ref    (late_ref_sync),
    .late_det    (late_det_sync),
    .thr_set     (thr_value),
    .calibrating (calibrating),
    .finish      (finish),
    .cal_done    (cal_done),
    .cal_fail    (cal_fail),
    .div_rst_n   (div_rst_n),
    .preset      (preset),
    .vpreset     (vpreset),
    .hold        (seq_hold),
    .word        (seq_word),
    .update      (seq_update),
    .restart     (seq_restart),
    .line_len    (seq_len),
    .line_fine   (seq_fine),
    .line_thr    (seq_thr),
    .trim        (seq_trim),
    .band_table  (band_table),
    .icp_table   (icp_table),
    .len_table   (len_table),
    .fine_table  (fine_table),
    .tap_ratio   (tap_ratio),
    .tap_inverse (tap_inverse),
    .trim_table  (trim_table),
    .failed      (failed)
  );

  // The watchdog holds the pump by itself, since with the reference stopped
  // nothing on ref_clk can act.
  assign hold = seq_hold || watchdog;

  // REGISTERS
  assign ratio_index = 4'(ratio - RATIO_FIRST);
  assign band_live   = band_override ? band_value : band_table[ratio_index];

  wale_regs registers (
    .ref_clk        (ref_clk),
    .rst_n          (ref_rst_n),
    .cfg_we         (cfg_we),
    .cfg_re         (cfg_re),
    .cfg_addr       (cfg_addr),
    .cfg_wdata      (cfg_wdata),
    .cfg_rdata      (cfg_rdata),
    .lock           (lock),
    .lol            (lol),
    .cal_done       (cal_done),
    .cal_fail       (cal_fail),
    .dll_lock       (dll_lock),
    .calibrating    (calibrating),
    .band_live      (band_live),
    .icp_live       (icp_table[ratio_index]),
    .trim_live      (trim_live),
    .ratio          (ratio),
    .ratio_change   (ratio_change),
    .thr            (thr_value),
    .stretch_enable (stretch_enable),
    .recal          (recal),
    .band_override  (band_override),
    .band_value     (band_value),
    .band_change    (band_change),
    .lol_clear      (lol_clear)
  );

  // RATIO WORD
  // During calibration the sequencer owns the word. Afterwards it follows
  // the ratio register and the band override.
  assign word        = calibrating ? seq_word : {ratio, band_live, icp_table[ratio_index]};
  assign word_update = calibrating ? seq_update : ratio_change || band_change || finish;
  assign word_index  = 4'(word[11:7] - RATIO_FIRST);

  wale_ratio_handshake link (
    .ref_clk   (ref_clk),
    .ref_rst_n (ref_rst_n),
    .fb_clk    (fb_clk),
    .fb_rst_n  (fb_rst_n),
    .word      (word),
    .update    (word_update),
    .dispatch  (dispatch),
    .idle      (link_idle),
    .n         (n),
    .band      (band),
    .icp       (icp)
  );

  // LINE CODES ON A RATIO CHANGE
  // The new ratio's stored codes are moved by the delay share that the ratio
  // being left has drifted since calibration, so a supply or threshold change
  // since then carries over. A live code one length away from the stored one
  // is first taken to the stored length through the tap ratio of the pair
  // crossed. A drift of two lengths or more is not carried, and the new ratio
  // starts from its stored codes. The drifted share is registered, so that
  // the multipliers do not sit on one path. A DLL step in the cycle just
  // before a load is therefore left out, and the new ratio's DLL takes it up.
  assign line_index = 4'(line_ratio - RATIO_FIRST);
  assign line_load  = dispatch && !calibrating && (line_fresh || word[11:7] != line_ratio);

  assign base_left = 11'(FINE_BASE) + 11'(fine_table[line_index]);
  assign base_live = 11'(FINE_BASE) + 11'(fine);
  assign base_new  = 11'(FINE_BASE) + 11'(fine_table[word_index]);
  assign hop_count = $signed({1'b0, len}) - $signed({1'b0, len_table[line_index]});
  assign len_below = 3'(len - 4'd1);

  always_comb begin
    carry_valid = 1'b1;
    case (hop_count)
      5'sd0:   carry_coefficient = 13'd4096;
      5'sd1:   carry_coefficient = tap_ratio[len_below];
      -5'sd1:  carry_coefficient = tap_inverse[len[2:0]];
      default: begin
        carry_coefficient = 13'd4096;
        carry_valid       = 1'b0;
      end
    endcase
    carry_codes   = 12'((24'(base_live) * 24'(carry_coefficient) + 24'd2048) >> 12);
    fine_offset   = $signed({2'b00, carry_codes}) - $signed({3'b0, base_left});
    drift_next    = line_fresh || !carry_valid ? '0
                  : 25'(fine_offset) * $signed({15'b0, base_reciprocal(base_left)});
  end

  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n) drift_share <= '0;
    else            drift_share <= drift_next;

  // A target beyond the hop points moves one length in the same way.
  always_comb begin
    offset_wide   = 37'(drift_share) * $signed({26'b0, base_new}) + 37'sd131072;
    offset_scaled = 14'(offset_wide >>> 18);

    fine_target  = $signed({6'b0, fine_table[word_index]}) + offset_scaled;
    target_len   = len_table[word_index];
    target_below = 3'(target_len - 4'd1);
    target_base  = fine_target < -14'(FINE_BASE) ? 11'd0 : 11'(fine_target + 14'(FINE_BASE));
    target_coefficient = fine_target > FINE_HIGH ? tap_inverse[target_len[2:0]] : tap_ratio[target_below];
    target_codes       = 12'((24'(target_base) * 24'(target_coefficient) + 24'd2048) >> 12);
    if (fine_target > FINE_HIGH && target_len != LEN_LAST) begin
      target_len  = target_len + 4'd1;
      fine_target = $signed({2'b00, target_codes}) - 14'(FINE_BASE);
    end else if (fine_target < FINE_LOW && target_len != 4'd0) begin
      target_len  = target_len - 4'd1;
      fine_target = $signed({2'b00, target_codes}) - 14'(FINE_BASE);
    end
    if (fine_target < 0)        target_fine = 8'd0;
    else if (fine_target > 255) target_fine = 8'd255;
    else                        target_fine = fine_target[7:0];
  end

  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n) begin
      line_ratio <= RATIO_FIRST;
      line_fresh <= 1'b1;
      trim_live  <= 5'd16;
    end else if (calibrating) begin
      line_fresh <= 1'b1;
      trim_live  <= seq_trim;
    end else if (line_load) begin
      line_ratio <= word[11:7];
      line_fresh <= 1'b0;
      trim_live  <= trim_table[word_index];
    end

  assign trim = trim_live;

  // DETECTOR DLL
  assign dll_load      = calibrating || line_load;
  assign dll_load_len  = calibrating ? seq_len : target_len;
  assign dll_load_fine = calibrating ? seq_fine : target_fine;

  wale_dll dll (
    .ref_clk   (ref_clk),
    .rst_n     (ref_rst_n),
    .late      (late_ref_sync),
    .track     (!calibrating),
    .load      (dll_load),
    .load_len  (dll_load_len),
    .load_fine (dll_load_fine),
    .tap_ratio   (tap_ratio),
    .tap_inverse (tap_inverse),
    .len       (len),
    .fine      (fine),
    .hop       (dll_hop),
    .dll_lock  (dll_lock)
  );

  // DROOP CONTROLS AND CLOCK GATE
  // Stretch requests are dropped only for the cycle in which the line codes
  // change and the one after, while the lines settle. The gate opens once
  // calibration is over and the loop has locked at the programmed ratio.
  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n) begin
      thr              <= '0;
      stretch_en       <= 1'b0;
      line_change_last <= 1'b0;
      clk_en           <= 1'b0;
    end else begin
      thr              <= calibrating && !seq_thr ? 3'd0 : thr_value;
      stretch_en       <= stretch_enable && !calibrating && !line_load && !dll_hop && !line_change_last;
      line_change_last <= line_load || dll_hop;
      if (calibrating) clk_en <= 1'b0;
      else if (lock)   clk_en <= 1'b1;
    end

  // The picker's stretch flag has no use in this logic, since the DLL keeps
  // tracking through a stretch.
  wire unused = &{1'b0, stretch, 1'b0};

endmodule
