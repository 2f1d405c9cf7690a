// Clock generator control logic on the reference and feedback clocks.
module wale_logic #(
  parameter int READ_INTERVAL = 16
) (
  input  logic       ref_clk,
  input  logic       fb_clk,
  input  logic       rst_n,
  input  logic       cfg_we,
  input  logic       cfg_re,
  input  logic [2:0] cfg_addr,
  input  logic [7:0] cfg_wdata,
  input  logic       wide,
  input  logic       seen_a,
  input  logic       seen_b,
  input  logic       stretch,
  output logic [7:0] cfg_rdata,
  output logic [4:0] n,
  output logic [3:0] band,
  output logic [3:0] icp,
  output logic       hold,
  output logic       preset,
  output logic [3:0] vpreset,
  output logic       div_rst_n,
  output logic [3:0] len_a,
  output logic [7:0] fine_a,
  output logic [3:0] len_b,
  output logic [7:0] fine_b,
  output logic [2:0] thr,
  output logic       thr_on_a,
  output logic       thr_on_b,
  output logic       clear_a,
  output logic       clear_b,
  output logic       detect_a,
  output logic       detect_b,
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

  logic                 ref_rst_n;
  logic                 fb_rst_n;
  logic [11:0]          fb_count;
  logic                 watchdog;

  logic                 lock_state;
  logic                 lock_raw;
  logic                 restart;

  logic                 calibrating;
  logic                 finish;
  logic                 cal_done;
  logic                 cal_fail;
  logic                 seq_hold;
  logic [12:0]          seq_word;
  logic                 seq_update;
  logic                 seq_restart;
  logic                 seq_acquire;
  logic [8:0][3:0]      band_table;
  logic [8:0][3:0]      icp_table;
  logic [8:0][3:0]      len_table_a;
  logic [8:0][7:0]      fine_table_a;
  logic [8:0][3:0]      len_table_b;
  logic [8:0][7:0]      fine_table_b;
  logic [8:0]           failed;

  logic [4:0]           ratio;
  logic [3:0]           ratio_index;
  logic                 ratio_change;
  logic [2:0]           thr_value;
  logic                 stretch_enable;
  logic                 recal;
  logic                 band_override;
  logic [3:0]           band_value;
  logic                 band_change;
  logic                 lol_clear;
  logic [3:0]           band_live;

  logic [12:0]          word;
  logic                 word_update;
  logic                 word_wait;
  logic                 link_idle;
  logic                 link_free;

  logic                 line_busy;
  logic                 line_failed;
  logic                 dll_lock;
  logic [7:0][12:0]     tap_ratio;
  logic [7:0][12:0]     tap_inverse;
  logic                 line_acquire;
  logic [2:0]           thr_calibration;
  logic                 relock_start;
  logic                 relock_acquire;
  logic                 relock_needed;
  logic                 relocking;
  logic                 zero_lock;        // a line's codes hold no threshold

  logic [4:0]           line_ratio;
  logic [3:0]           line_index;
  logic                 line_fresh;
  logic                 code_wanted;
  logic                 code_start;
  logic [4:0]           load_ratio;
  logic [3:0]           load_index;
  logic                 load_busy;
  logic [2:0]           load_count;
  logic [2:0]           load_step;
  logic                 load_line;        // line B
  logic [1:0]           load_phase;
  logic                 load_now;
  logic [3:0]           load_len_a;
  logic [7:0]           load_fine_a;

  logic [3:0]           table_index;
  logic [3:0]           table_len;
  logic [7:0]           table_fine;
  logic [3:0]           live_len;
  logic [7:0]           live_fine;
  logic signed [4:0]    hop_count;
  logic                 carry_valid;
  logic [3:0]           tap_len;          // length whose tap pair is read
  logic [12:0]          tap_coefficient;
  logic [10:0]          multiplicand;
  logic [12:0]          multiplier;
  logic [23:0]          product;
  logic [11:0]          product_codes;    // product in 2^12 units, rounded

  logic [10:0]          base_left;
  logic signed [12:0]   fine_offset;
  logic                 offset_valid;
  logic [10:0]          offset_size;
  logic [10:0]          base_ratio;       // new base over old base, 2^10 units
  logic [3:0]           stored_len;
  logic [7:0]           stored_fine;
  logic signed [13:0]   offset_scaled;
  logic signed [13:0]   fine_target;
  logic [10:0]          target_base;
  logic [3:0]           target_len;
  logic signed [13:0]   target_hopped;
  logic [7:0]           target_fine;

  // RESETS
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
    .ref_clk      (ref_clk),
    .rst_n        (ref_rst_n),
    .recal        (recal),
    .fb_count     (fb_count),
    .link_idle    (link_idle),
    .locked       (lock_state),
    .line_busy    (line_busy),
    .line_failed  (line_failed),
    .len_a        (len_a),
    .fine_a       (fine_a),
    .len_b        (len_b),
    .fine_b       (fine_b),
    .calibrating  (calibrating),
    .finish       (finish),
    .cal_done     (cal_done),
    .cal_fail     (cal_fail),
    .div_rst_n    (div_rst_n),
    .preset       (preset),
    .vpreset      (vpreset),
    .hold         (seq_hold),
    .word         (seq_word),
    .update       (seq_update),
    .restart      (seq_restart),
    .acquire      (seq_acquire),
    .band_table   (band_table),
    .icp_table    (icp_table),
    .len_table_a  (len_table_a),
    .fine_table_a (fine_table_a),
    .len_table_b  (len_table_b),
    .fine_table_b (fine_table_b),
    .failed       (failed)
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
    .failed         (failed),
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
  // During calibration the sequencer owns the word. Afterwards a new ratio
  // leaves with the load of its line codes. A band write made while codes
  // are worked out, or before the first load after calibration, waits in the
  // link for that load, because the register already holds a ratio the
  // lines are not set for.
  assign word        = calibrating ? seq_word : {ratio, band_live, icp_table[ratio_index]};
  assign word_update = calibrating ? seq_update : load_now || band_change;
  assign word_wait   = !calibrating && (load_busy || line_fresh) && !load_now;

  wale_ratio_handshake link (
    .ref_clk   (ref_clk),
    .ref_rst_n (ref_rst_n),
    .fb_clk    (fb_clk),
    .fb_rst_n  (fb_rst_n),
    .word      (word),
    .update    (word_update),
    .wait_word (word_wait),
    .idle      (link_idle),
    .free      (link_free),
    .n         (n),
    .band      (band),
    .icp       (icp)
  );

  // THRESHOLD
  // Calibration runs at the threshold of its start. A later change, or one
  // written during calibration, relocks both lines in turn once no search or
  // code load is under way, and a load that cut a search short asks for
  // another.
  assign relock_start = !calibrating && !line_busy && !relock_acquire && !load_busy && !code_start
                        && (thr_value != thr || relock_needed);

  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n) begin
      thr_calibration <= '0;
      thr             <= '0;
      relock_acquire  <= 1'b0;
      relock_needed   <= 1'b0;
      relocking       <= 1'b0;
      zero_lock       <= 1'b1;
    end else begin
      if (recal) thr_calibration <= thr_value;
      relock_acquire <= relock_start;
      if (calibrating) begin
        thr           <= thr_calibration;
        relock_needed <= 1'b0;
        relocking     <= 1'b0;
        zero_lock     <= thr_calibration == '0;
      end else if (relock_start) begin
        thr           <= thr_value;
        relock_needed <= 1'b0;
        relocking     <= 1'b1;
        if (thr_value == '0) zero_lock <= 1'b1;
      end else if (load_now && (line_busy || relock_acquire)) begin
        relock_needed <= 1'b1;
        relocking     <= 1'b0;
      end else if (relocking && !relock_acquire && !line_busy) begin
        relocking <= 1'b0;
        zero_lock <= thr == '0;
      end
    end

  // LINE CODES ON A RATIO CHANGE
  // The new ratio's stored codes of each line are moved by the delay share
  // that the line has drifted at the ratio being left since calibration, so
  // a supply or threshold change since then carries over. A live code one
  // length away from the stored one is first taken to the stored length
  // through the tap ratio of the pair crossed. A drift of two lengths or more
  // is not carried, and the new ratio starts from its stored codes.
  //
  // The work starts in the cycle after a ratio write, or the first one after
  // calibration, and takes one multiplier four steps a line, line A first.
  // Both lines load in its eighth cycle, or once the link is free, and the
  // word leaves in that cycle, so the lines hold the new period's codes
  // before the divider changes. A write during the work restarts it, and a
  // write back to the loaded ratio drops it.
  assign line_index  = 4'(line_ratio - RATIO_FIRST);
  assign load_index  = 4'(load_ratio - RATIO_FIRST);
  assign code_wanted = line_fresh || ratio != line_ratio;
  assign code_start  = !calibrating && code_wanted && (ratio_change || !load_busy);
  assign load_step   = ratio_change ? 3'd0 : load_count;
  assign load_line   = load_step[2];
  assign load_phase  = load_step[1:0];
  assign load_now    = load_busy && load_count == 3'd7 && link_free && !ratio_change && !calibrating;

  // STORED AND LIVE CODES
  assign table_index = load_phase == 2'd0 ? line_index : load_index;
  assign table_len   = load_line ? len_table_b[table_index] : len_table_a[table_index];
  assign table_fine  = load_line ? fine_table_b[table_index] : fine_table_a[table_index];
  assign live_len    = load_line ? len_b : len_a;
  assign live_fine   = load_line ? fine_b : fine_a;
  assign hop_count   = $signed({1'b0, live_len}) - $signed({1'b0, table_len});
  assign carry_valid = hop_count == 5'sd0 || hop_count == 5'sd1 || hop_count == -5'sd1;

  // STEPS
  // 0: the live code at the stored length, as 617 plus the code
  // 1: the new ratio's base over the old one, by the old one's reciprocal
  // 2: the offset scaled by that ratio, added to the new ratio's code
  // 3: the target taken one length on where it lies beyond a hop point
  assign tap_len = load_phase == 2'd0 ? live_len : stored_len;

  always_comb begin
    tap_coefficient = 13'd4096;
    if (load_phase == 2'd0) begin
      if (hop_count == 5'sd1)       tap_coefficient = tap_ratio[3'(tap_len - 4'd1)];
      else if (hop_count == -5'sd1) tap_coefficient = tap_inverse[tap_len[2:0]];
    end else begin
      if (fine_target > FINE_HIGH) tap_coefficient = tap_inverse[tap_len[2:0]];
      else                         tap_coefficient = tap_ratio[3'(tap_len - 4'd1)];
    end

    case (load_phase)
      2'd0:    begin multiplicand = 11'(FINE_BASE) + 11'(live_fine);  multiplier = tap_coefficient;                   end
      2'd1:    begin multiplicand = 11'(FINE_BASE) + 11'(table_fine); multiplier = {3'b000, base_reciprocal(base_left)}; end
      2'd2:    begin multiplicand = offset_size;                      multiplier = {2'b00, base_ratio};              end
      default: begin multiplicand = target_base;                      multiplier = tap_coefficient;                   end
    endcase
    product       = 24'(multiplicand) * 24'(multiplier);
    product_codes = 12'((product + 24'd2048) >> 12);
  end

  assign offset_size   = fine_offset < 0 ? 11'(-fine_offset) : 11'(fine_offset);
  assign offset_scaled = fine_offset < 0 ? -$signed({3'b000, 11'((product + 24'd512) >> 10)})
                                         : $signed({3'b000, 11'((product + 24'd512) >> 10)});
  assign target_base   = fine_target < -14'(FINE_BASE) ? 11'd0 : 11'(fine_target + 14'(FINE_BASE));

  always_comb begin
    target_len    = stored_len;
    target_hopped = fine_target;
    if (fine_target > FINE_HIGH && stored_len != LEN_LAST) begin
      target_len    = stored_len + 4'd1;
      target_hopped = $signed({2'b00, product_codes}) - 14'(FINE_BASE);
    end else if (fine_target < FINE_LOW && stored_len != 4'd0) begin
      target_len    = stored_len - 4'd1;
      target_hopped = $signed({2'b00, product_codes}) - 14'(FINE_BASE);
    end
    if (target_hopped < 0)        target_fine = 8'd0;
    else if (target_hopped > 255) target_fine = 8'd255;
    else                          target_fine = target_hopped[7:0];
  end

  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n) begin
      line_ratio   <= RATIO_FIRST;
      line_fresh   <= 1'b1;
      load_ratio   <= RATIO_FIRST;
      load_busy    <= 1'b0;
      load_count   <= '0;
      base_left    <= 11'(FINE_BASE);
      fine_offset  <= '0;
      offset_valid <= 1'b0;
      base_ratio   <= '0;
      stored_len   <= '0;
      stored_fine  <= '0;
      fine_target  <= '0;
      load_len_a   <= '0;
      load_fine_a  <= '0;
    end else if (calibrating) begin
      line_fresh <= 1'b1;
      load_busy  <= 1'b0;
      load_count <= '0;
    end else if (load_now) begin
      line_ratio <= load_ratio;
      line_fresh <= 1'b0;
      load_busy  <= 1'b0;
      load_count <= '0;
    end else if (ratio_change && !code_wanted) begin
      load_busy  <= 1'b0;
      load_count <= '0;
    end else if (code_start || load_busy) begin
      if (code_start) begin
        load_ratio <= ratio;
        load_busy  <= 1'b1;
      end
      if (load_step != 3'd7) load_count <= load_step + 3'd1;

      case (load_phase)
        2'd0: begin
          base_left    <= 11'(FINE_BASE) + 11'(table_fine);
          fine_offset  <= $signed({1'b0, product_codes}) - $signed({2'b00, 11'(FINE_BASE) + 11'(table_fine)});
          offset_valid <= carry_valid && !line_fresh && !line_busy;
        end
        2'd1: begin
          base_ratio  <= 11'((product + 24'd128) >> 8);
          stored_len  <= table_len;
          stored_fine <= table_fine;
        end
        2'd2: fine_target <= $signed({6'b0, stored_fine}) + (offset_valid ? offset_scaled : 14'sd0);
        default:
          if (!load_line) begin
            load_len_a  <= target_len;
            load_fine_a <= target_fine;
          end
      endcase
    end

  // DETECTOR
  assign line_acquire = seq_acquire || relock_acquire;

  wale_detector #(.READ_INTERVAL(READ_INTERVAL)) detector (
    .ref_clk     (ref_clk),
    .rst_n       (ref_rst_n),
    .seen_a      (seen_a),
    .seen_b      (seen_b),
    .track       (!calibrating),
    .acquire     (line_acquire),
    .load        (load_now),
    .load_len_a  (load_len_a),
    .load_fine_a (load_fine_a),
    .load_len_b  (target_len),
    .load_fine_b (target_fine),
    .len_a       (len_a),
    .fine_a      (fine_a),
    .len_b       (len_b),
    .fine_b      (fine_b),
    .thr_on_a    (thr_on_a),
    .thr_on_b    (thr_on_b),
    .clear_a     (clear_a),
    .clear_b     (clear_b),
    .detect_a    (detect_a),
    .detect_b    (detect_b),
    .busy        (line_busy),
    .failed      (line_failed),
    .dll_lock    (dll_lock),
    .tap_ratio   (tap_ratio),
    .tap_inverse (tap_inverse)
  );

  // STRETCH ENABLE AND CLOCK GATE
  // Requests are masked by detect_a and detect_b while a line's codes change,
  // so the enable follows the register, except while either line is locked
  // with no threshold. Such a line dithers on the period and would read late
  // every other launch, so detection stays off from a threshold of zero
  // until both lines have relocked at a real one. The gate opens once
  // calibration is over and the loop has locked at the programmed ratio.
  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n) begin
      stretch_en <= 1'b0;
      clk_en     <= 1'b0;
    end else begin
      stretch_en <= stretch_enable && !calibrating && !zero_lock;
      if (calibrating) clk_en <= 1'b0;
      else if (lock)   clk_en <= 1'b1;
    end

  // The picker's stretch flag has no use in this logic, since the DLLs keep
  // tracking through a stretch. The end of calibration is taken from
  // calibrating and line_fresh, so the sequencer's finish strobe is unused.
  wire unused = &{1'b0, stretch, finish, 1'b0};

endmodule
