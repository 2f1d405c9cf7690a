// Start-up sequencer with the band, pump code, delay line and trim search of every ratio.
module wale_calibration (
  input  logic             ref_clk,
  input  logic             rst_n,
  input  logic             recal,
  input  logic [11:0]      fb_count,      // feedback edges, ref_clk domain
  input  logic             link_idle,     // ratio word acknowledged
  input  logic             locked,
  input  logic             late_ref,      // synchronized
  input  logic             late_det,      // synchronized
  input  logic [2:0]       thr_set,       // DROOP register
  output logic             calibrating,
  output logic             finish,        // first cycle after calibration
  output logic             cal_done,
  output logic             cal_fail,
  output logic             div_rst_n,
  output logic             preset,
  output logic [3:0]       vpreset,
  output logic             hold,
  output logic [11:0]      word,          // {n, band, icp}
  output logic             update,
  output logic             restart,       // lock search starts
  output logic [3:0]       line_len,
  output logic [7:0]       line_fine,
  output logic             line_thr,      // threshold loads on the reference line
  output logic [4:0]       trim,
  output logic [8:0][3:0]  band_table,    // indexed by ratio - 8
  output logic [8:0][2:0]  icp_table,
  output logic [8:0][3:0]  len_table,
  output logic [8:0][7:0]  fine_table,
  output logic [7:0][12:0] tap_ratio,     // tap k + 1 over tap k, 2^12 units
  output logic [7:0][12:0] tap_inverse,   // tap k over tap k + 1
  output logic [8:0][4:0]  trim_table,
  output logic [8:0]       failed
);

  // COUNTS
  localparam logic [10:0] BIAS_LAST    = 11'd127;   // 2.56 us for the bias to settle
  localparam logic [10:0] LINK_LAST    = 11'd63;    // ratio word acknowledged within this
  localparam logic [10:0] SETTLE_LAST  = 11'd31;    // ring settles after a band change
  localparam logic [10:0] BAND_LAST    = 11'd127;   // band count over 128 cycles
  localparam logic [10:0] GAIN_LAST    = 11'd1023;  // gain count over 1024 cycles
  localparam logic [10:0] LOCK_LAST    = 11'd399;   // 8 us to lock at each ratio
  localparam logic [10:0] ACQUIRE_LAST = 11'd7;     // line codes read back through two flops
  localparam logic [11:0] BAND_TARGET  = 12'd128;   // fb_clk edges at the right band

  // The ladder takes up to 5.1 us (ss_1v71_125c) to bring vctrl within 1 mV
  // of a new tap, so a count that follows a closing of the preset switch or a
  // change of tap waits 6.4 us.
  localparam logic [10:0] PRESET_LAST  = 11'd319;

  // A best band more than 12.5% off at 0.9 V needs over 0.33 V of the 0.5 V
  // either side at the lowest corner gain (0.38/V), so the ratio is taken as
  // out of reach.
  localparam logic [11:0] BAND_MARGIN  = 12'd16;

  // CODES
  localparam logic [4:0] RATIO_FIRST  = 5'd8;
  localparam logic [4:0] RATIO_LAST   = 5'd16;
  localparam logic [3:0] TAP_MID      = 4'd5;       // 0.9 V
  localparam logic [3:0] TAP_HIGH     = 4'd6;       // 1.0 V
  localparam logic [3:0] TAP_LOW      = 4'd4;       // 0.8 V
  localparam logic [2:0] ICP_START    = 3'd4;
  localparam logic [3:0] LEN_LAST     = 4'd8;
  localparam logic [7:0] FINE_MID     = 8'd128;
  localparam logic [4:0] TRIM_MID     = 5'd16;

  // A fine code adds a fixed share of the line's delay at code 0, about
  // 1/617 at every length, so a line at code f has a delay in proportion to
  // 617 + f.
  localparam logic [10:0] FINE_BASE = 11'd617;

  // Taps 23% apart. These hold only where no ratio measured any pair.
  localparam logic [12:0] RATIO_NOMINAL   = 13'd5038;
  localparam logic [12:0] INVERSE_NOMINAL = 13'd3330;
  localparam logic [3:0]  DIVIDE_LAST     = 4'd12;

  // PUMP GAIN TARGET
  // The loop gain goes as Icp Kvco / N. Over 1024 reference cycles the count
  // spread between taps 6 and 4 is 1024 x 0.2 V x Kvco / (N fref), so Icp
  // times the spread stands for the gain at every ratio. The loop was
  // designed for 42 uA with Kvco = 0.6 N fref per volt, the middle of the
  // window in which bandwidth and peaking hold. Code 4 gives 40.9 uA, so its
  // target spread is 0.6 x 0.2 x 1024 x 42 / 40.9 = 126.
  localparam int GAIN_SPREAD = 126;
  localparam int GAIN_TARGET = GAIN_SPREAD * 330;   // code 4 is 330 units

  // Pump current in base-leg units: 30, plus 4 for icp0 and 8 for icp1, all
  // times 11/7 with icp2.
  function automatic int pump_units(input int code);
    pump_units = (30 + 4 * (code % 2) + 8 * ((code / 2) % 2)) * ((code / 4) % 2 == 1 ? 11 : 7);
  endfunction

  // The code is the one whose current times the spread lands nearest the
  // target, so every boundary sits halfway between two neighbouring products.
  function automatic logic [2:0] gain_code(input logic [11:0] spread);
    gain_code = 3'd0;
    for (int b = 0; b < 7; b++)
      if (int'(spread) < 2 * GAIN_SPREAD * pump_units(4) / (pump_units(b) + pump_units(b + 1)))
        gain_code = gain_code + 3'd1;
  endfunction

  // Distance of a code's current times the spread from the target.
  function automatic logic [20:0] gain_miss(input logic [2:0] code, input logic [11:0] spread);
    int product;
    product = pump_units(int'(code)) * int'(spread);
    gain_miss = 21'(product > GAIN_TARGET ? product - GAIN_TARGET : GAIN_TARGET - product);
  endfunction

  // The top code short of the target, or the bottom code above it.
  function automatic logic gain_short(input logic [2:0] code, input logic [11:0] spread);
    int product;
    product = pump_units(int'(code)) * int'(spread);
    gain_short = (code == 3'd7 && product < GAIN_TARGET) || (code == 3'd0 && product > GAIN_TARGET);
  endfunction

  typedef enum logic [4:0] {
    S_BIAS, S_RATIO, S_SETUP, S_SEND, S_LINK, S_SETTLE, S_COUNT, S_RELEASE, S_LOCK,
    S_SCAN, S_SEARCH, S_CHOOSE, S_TRIM, S_RETUNE, S_STORE, S_FAIL, S_FINISH, S_READY
  } state_t;

  typedef enum logic [2:0] {
    P_SEARCH, P_LOWER, P_UPPER, P_GAIN_HIGH, P_GAIN_LOW, P_LOOP
  } phase_t;

  state_t      state;
  phase_t      phase;
  logic [10:0] timer;
  logic [4:0]  ratio;
  logic [3:0]  index;
  logic [11:0] snapshot;
  logic [11:0] measured;
  logic [11:0] measured_error;

  logic [3:0]  band_bit;
  logic [3:0]  band_found;
  logic [3:0]  band_best;
  logic [11:0] error_lower;
  logic [11:0] error_upper;
  logic [11:0] count_high;
  logic [2:0]  icp_code;
  logic        settle_long;

  logic [11:0] spread;
  logic [2:0]  spread_code;
  logic [20:0] spread_miss;
  logic        other_valid;
  logic [3:0]  other_band;
  logic        gain_retry;
  logic [3:0]  first_band;
  logic [2:0]  first_code;
  logic [20:0] first_miss;

  logic [3:0]  scan_len;
  logic        seen_early;
  logic [3:0]  search_len;
  logic [7:0]  search_bit;
  logic [7:0]  search_found;
  logic        search_early;
  logic        search_below;
  logic [7:0]  search_next;
  logic        search_valid;
  logic [7:0]  flip_at_len;
  logic        valid_at_len;
  logic [7:0]  flip_below;
  logic        valid_below;
  logic [7:0]  distance_at_len;
  logic [7:0]  distance_below;
  logic [3:0]  chosen_len;
  logic [7:0]  chosen_fine;

  logic [7:0]  tap_measured;
  logic [7:0]  tap_known;
  logic [7:0][12:0] ratio_filled;
  logic [7:0][12:0] inverse_filled;
  logic        divide_busy;
  logic        divide_second;
  logic [3:0]  divide_count;
  logic [2:0]  divide_pair;
  logic [10:0] divide_upper;      // 617 plus the flip one length up
  logic [10:0] divide_lower;      // 617 plus the flip one length down
  logic [11:0] divide_remainder;
  logic [11:0] divide_quotient;
  logic [10:0] divide_divisor;
  logic        divide_take;
  logic        pair_start;

  logic [4:0]  trim_bit;
  logic [4:0]  trim_found;
  logic        trim_early;
  logic [4:0]  trim_next;
  logic [4:0]  trim_final;

  logic        good_valid;
  logic [3:0]  good_band;
  logic [2:0]  good_icp;
  logic [3:0]  good_len;
  logic [7:0]  good_fine;
  logic [4:0]  good_trim;

  // MEASUREMENTS
  assign index          = 4'(ratio - RATIO_FIRST);
  assign measured       = fb_count - snapshot;
  assign measured_error = measured > BAND_TARGET ? measured - BAND_TARGET : BAND_TARGET - measured;

  // PUMP CODE
  // Where the code runs out at either end, the other band either side of the
  // target is counted too, and the band whose gain lands nearer is kept.
  assign spread      = count_high > measured ? count_high - measured : 12'd0;
  assign spread_code = gain_code(spread);
  assign spread_miss = gain_miss(spread_code, spread);
  assign other_band  = band_best == band_found ? band_found + 4'd1 : band_found;
  assign other_valid = band_best == band_found ? band_found != 4'hf && error_upper <= BAND_MARGIN
                                               : error_lower <= BAND_MARGIN;

  assign search_next    = late_ref ? search_found : search_found | search_bit;
  assign search_valid   = (search_early || !late_ref) && search_next != 8'hff;
  assign trim_next      = late_det ? trim_found : trim_found | trim_bit;
  assign trim_final     = !(trim_early || !late_det) ? 5'd0 : trim_next == 5'd31 ? 5'd31 : trim_next + 5'd1;

  assign distance_at_len = flip_at_len > FINE_MID ? flip_at_len - FINE_MID : FINE_MID - flip_at_len;
  assign distance_below  = flip_below  > FINE_MID ? flip_below  - FINE_MID : FINE_MID - flip_below;

  // TAP RATIOS
  // The two flips of a ratio at neighbouring lengths give the pair's tap
  // ratio as (617 + f_lower) / (617 + f_upper). It is divided out bit by bit
  // during the trim search, which is longer than both divisions.
  assign pair_start     = state == S_CHOOSE && valid_at_len && valid_below;
  assign divide_divisor = divide_second ? divide_lower : divide_upper;
  assign divide_take    = divide_remainder >= {1'b0, divide_divisor};

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      divide_busy      <= 1'b0;
      divide_second    <= 1'b0;
      divide_count     <= '0;
      divide_pair      <= '0;
      divide_upper     <= FINE_BASE;
      divide_lower     <= FINE_BASE;
      divide_remainder <= '0;
      divide_quotient  <= '0;
      tap_measured     <= '0;
      tap_ratio        <= {8{RATIO_NOMINAL}};
      tap_inverse      <= {8{INVERSE_NOMINAL}};
    end else if (recal) begin
      divide_busy  <= 1'b0;
      tap_measured <= '0;
    end else if (pair_start) begin
      divide_busy      <= 1'b1;
      divide_second    <= 1'b0;
      divide_count     <= DIVIDE_LAST;
      divide_pair      <= search_len[2:0];
      divide_upper     <= FINE_BASE + 11'(flip_at_len);
      divide_lower     <= FINE_BASE + 11'(flip_below);
      divide_remainder <= {1'b0, FINE_BASE + 11'(flip_below)};
      divide_quotient  <= '0;
    end else if (divide_busy) begin
      divide_quotient  <= {divide_quotient[10:0], divide_take};
      divide_remainder <= (divide_take ? divide_remainder - {1'b0, divide_divisor} : divide_remainder) << 1;
      if (divide_count != '0) begin
        divide_count <= divide_count - 4'd1;
      end else if (!divide_second) begin
        tap_ratio[divide_pair] <= {divide_quotient, divide_take};
        divide_second          <= 1'b1;
        divide_count           <= DIVIDE_LAST;
        divide_remainder       <= {1'b0, divide_upper};
        divide_quotient        <= '0;
      end else begin
        tap_inverse[divide_pair]  <= {divide_quotient, divide_take};
        tap_measured[divide_pair] <= 1'b1;
        divide_busy               <= 1'b0;
      end
    end else if (state == S_FINISH) begin
      tap_ratio   <= ratio_filled;
      tap_inverse <= inverse_filled;
    end

  // A pair that no ratio measured takes the nearest measured pair below it,
  // or above it at the bottom of the range.
  always_comb begin
    tap_known = tap_measured;
    for (int k = 0; k < 8; k++) begin
      ratio_filled[k]   = tap_measured[k] ? tap_ratio[k]   : RATIO_NOMINAL;
      inverse_filled[k] = tap_measured[k] ? tap_inverse[k] : INVERSE_NOMINAL;
    end
    for (int k = 1; k < 8; k++)
      if (!tap_known[k] && tap_known[k - 1]) begin
        ratio_filled[k]   = ratio_filled[k - 1];
        inverse_filled[k] = inverse_filled[k - 1];
        tap_known[k]      = 1'b1;
      end
    for (int k = 6; k >= 0; k--)
      if (!tap_known[k] && tap_known[k + 1]) begin
        ratio_filled[k]   = ratio_filled[k + 1];
        inverse_filled[k] = inverse_filled[k + 1];
        tap_known[k]      = 1'b1;
      end
  end

  // STROBES
  assign update  = state == S_SEND;
  assign restart = state == S_RELEASE || state == S_FINISH;

  // SEQUENCER
  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      state        <= S_BIAS;
      phase        <= P_SEARCH;
      timer        <= BIAS_LAST;
      ratio        <= RATIO_FIRST;
      snapshot     <= '0;
      calibrating  <= 1'b1;
      finish       <= 1'b0;
      cal_done     <= 1'b0;
      cal_fail     <= 1'b0;
      div_rst_n    <= 1'b0;
      preset       <= 1'b1;
      vpreset      <= TAP_MID;
      hold         <= 1'b1;
      word         <= {RATIO_LAST, 4'd8, ICP_START};
      band_bit     <= 4'd8;
      band_found   <= '0;
      band_best    <= '0;
      error_lower  <= '0;
      error_upper  <= '0;
      count_high   <= '0;
      icp_code     <= ICP_START;
      settle_long  <= 1'b1;
      gain_retry   <= 1'b0;
      first_band   <= '0;
      first_code   <= ICP_START;
      first_miss   <= '0;
      scan_len     <= '0;
      seen_early   <= 1'b0;
      search_len   <= '0;
      search_bit   <= 8'h80;
      search_found <= '0;
      search_early <= 1'b0;
      search_below <= 1'b0;
      flip_at_len  <= '0;
      valid_at_len <= 1'b0;
      flip_below   <= '0;
      valid_below  <= 1'b0;
      chosen_len   <= '0;
      chosen_fine  <= FINE_MID;
      line_len     <= '0;
      line_fine    <= FINE_MID;
      line_thr     <= 1'b0;
      trim         <= TRIM_MID;
      trim_bit     <= 5'd16;
      trim_found   <= '0;
      trim_early   <= 1'b0;
      good_valid   <= 1'b0;
      good_band    <= '0;
      good_icp     <= ICP_START;
      good_len     <= '0;
      good_fine    <= FINE_MID;
      good_trim    <= TRIM_MID;
      band_table   <= {9{4'd8}};
      icp_table    <= {9{ICP_START}};
      len_table    <= '0;
      fine_table   <= {9{FINE_MID}};
      trim_table   <= {9{TRIM_MID}};
      failed       <= '0;
    end else if (recal) begin
      state       <= S_BIAS;
      timer       <= BIAS_LAST;
      calibrating <= 1'b1;
      finish      <= 1'b0;
      cal_done    <= 1'b0;
      cal_fail    <= 1'b0;
      preset      <= 1'b1;
      vpreset     <= TAP_MID;
      hold        <= 1'b1;
      line_thr    <= 1'b0;
      good_valid  <= 1'b0;
    end else begin
      finish <= 1'b0;
      if (timer != '0) timer <= timer - 11'd1;

      case (state)
        // BIAS SETTLE
        S_BIAS:
          if (timer == '0) begin
            div_rst_n <= 1'b1;
            ratio     <= RATIO_FIRST;
            state     <= S_RATIO;
          end

        // BAND SEARCH
        S_RATIO: begin
          preset     <= 1'b1;
          hold       <= 1'b1;
          phase      <= P_SEARCH;
          band_bit   <= 4'd8;
          band_found <= '0;
          gain_retry <= 1'b0;
          state      <= S_SETUP;
        end

        S_SETUP: begin
          case (phase)
            P_SEARCH:    begin word <= {ratio, band_found | band_bit, ICP_START}; vpreset <= TAP_MID;  end
            P_LOWER:     begin word <= {ratio, band_found, ICP_START};            vpreset <= TAP_MID;  end
            P_UPPER:     begin word <= {ratio, band_found + 4'd1, ICP_START};     vpreset <= TAP_MID;  end
            P_GAIN_HIGH: begin word <= {ratio, band_best, ICP_START};             vpreset <= TAP_HIGH; end
            P_GAIN_LOW:  begin word <= {ratio, band_best, ICP_START};             vpreset <= TAP_LOW;  end
            default:     begin word <= {ratio, band_best, icp_code};              vpreset <= TAP_MID;  end
          endcase
          settle_long <= (phase == P_SEARCH && band_bit == 4'd8) || phase == P_GAIN_HIGH || phase == P_GAIN_LOW;
          state       <= S_SEND;
        end

        S_SEND: begin
          timer <= LINK_LAST;
          state <= S_LINK;
        end

        S_LINK:
          if (link_idle) begin
            timer <= settle_long ? PRESET_LAST : SETTLE_LAST;
            state <= S_SETTLE;
          end else if (timer == '0) begin
            state <= S_FAIL;
          end

        S_SETTLE:
          if (timer == '0) begin
            snapshot <= fb_count;
            timer    <= (phase == P_GAIN_HIGH || phase == P_GAIN_LOW) ? GAIN_LAST : BAND_LAST;
            if (phase == P_LOOP) state <= S_RELEASE;
            else                 state <= S_COUNT;
          end

        S_COUNT:
          if (timer == '0) begin
            state <= S_SETUP;
            case (phase)
              P_SEARCH: begin
                if (measured > BAND_TARGET) band_found <= band_found | band_bit;
                if (band_bit == 4'd1) phase <= P_LOWER;
                band_bit <= band_bit >> 1;
              end
              P_LOWER: begin
                error_lower <= measured_error;
                band_best   <= band_found;
                if (band_found != 4'hf) phase <= P_UPPER;
                else if (measured_error > BAND_MARGIN) state <= S_FAIL;
                else phase <= P_GAIN_HIGH;
              end
              P_UPPER: begin
                error_upper <= measured_error;
                if (measured_error < error_lower) band_best <= band_found + 4'd1;
                if ((measured_error < error_lower ? measured_error : error_lower) > BAND_MARGIN) state <= S_FAIL;
                else phase <= P_GAIN_HIGH;
              end
              P_GAIN_HIGH: begin
                count_high <= measured;
                phase      <= P_GAIN_LOW;
              end
              default:
                if (!gain_retry && gain_short(spread_code, spread) && other_valid) begin
                  gain_retry <= 1'b1;
                  first_band <= band_best;
                  first_code <= spread_code;
                  first_miss <= spread_miss;
                  band_best  <= other_band;
                  phase      <= P_GAIN_HIGH;
                end else if (gain_retry && first_miss <= spread_miss) begin
                  band_best <= first_band;
                  icp_code  <= first_code;
                  phase     <= P_LOOP;
                end else begin
                  icp_code <= spread_code;
                  phase    <= P_LOOP;
                end
            endcase
          end

        // LOOP ENABLE
        S_RELEASE: begin
          preset <= 1'b0;
          hold   <= 1'b0;
          timer  <= LOCK_LAST;
          state  <= S_LOCK;
        end

        S_LOCK:
          if (locked) begin
            scan_len   <= '0;
            seen_early <= 1'b0;
            line_len   <= '0;
            line_fine  <= FINE_MID;
            timer      <= ACQUIRE_LAST;
            state      <= S_SCAN;
          end else if (timer == '0) begin
            state <= S_FAIL;
          end

        // LINE LENGTH
        // The lengths are stepped upward from the shortest, and late counts
        // only after early has been seen.
        S_SCAN:
          if (timer == '0) begin
            timer <= ACQUIRE_LAST;
            if (late_ref && seen_early) begin
              search_len   <= scan_len;
              search_below <= 1'b0;
              search_bit   <= 8'h80;
              search_found <= '0;
              search_early <= 1'b0;
              line_fine    <= 8'h80;
              state        <= S_SEARCH;
            end else if (scan_len == LEN_LAST) begin
              state <= S_FAIL;
            end else begin
              if (!late_ref) seen_early <= 1'b1;
              scan_len <= scan_len + 4'd1;
              line_len <= scan_len + 4'd1;
            end
          end

        // FINE SEARCH
        // The flip point is searched at the first late length and at the one
        // below it, and the two give the tap size in fine codes.
        S_SEARCH:
          if (timer == '0) begin
            timer        <= ACQUIRE_LAST;
            search_found <= search_next;
            if (!late_ref) search_early <= 1'b1;
            if (search_bit == 8'h01) begin
              if (!search_below) begin
                flip_at_len  <= search_next + 8'd1;
                valid_at_len <= search_valid;
              end else begin
                flip_below   <= search_next + 8'd1;
                valid_below  <= search_valid;
              end
              if (!search_below && search_len != '0) begin
                search_len   <= search_len - 4'd1;
                search_below <= 1'b1;
                search_bit   <= 8'h80;
                search_found <= '0;
                search_early <= 1'b0;
                line_len     <= search_len - 4'd1;
                line_fine    <= 8'h80;
              end else begin
                if (!search_below) valid_below <= 1'b0;
                state <= S_CHOOSE;
              end
            end else begin
              search_bit <= search_bit >> 1;
              line_fine  <= search_next | (search_bit >> 1);
            end
          end

        S_CHOOSE: begin
          if (valid_at_len && (!valid_below || distance_at_len <= distance_below)) begin
            chosen_len  <= search_len + (search_below ? 4'd1 : 4'd0);
            chosen_fine <= flip_at_len;
            line_len    <= search_len + (search_below ? 4'd1 : 4'd0);
            line_fine   <= flip_at_len;
          end else if (valid_below) begin
            chosen_len  <= search_len;
            chosen_fine <= flip_below;
            line_len    <= search_len;
            line_fine   <= flip_below;
          end else begin
            chosen_len  <= search_len + (search_below ? 4'd1 : 4'd0);
            chosen_fine <= '0;
            line_len    <= search_len + (search_below ? 4'd1 : 4'd0);
            line_fine   <= '0;
          end
          trim_bit    <= 5'd16;
          trim_found  <= '0;
          trim_early  <= 1'b0;
          trim        <= 5'd16;
          timer       <= ACQUIRE_LAST;
          state       <= S_TRIM;
        end

        // DETECT LINE TRIM
        // With the reference line held at its flip point and no threshold
        // load, the detect line gets the least trim that makes it read late.
        S_TRIM:
          if (timer == '0) begin
            timer      <= ACQUIRE_LAST;
            trim_found <= trim_next;
            if (!late_det) trim_early <= 1'b1;
            if (trim_bit == 5'd1) begin
              trim  <= trim_final;
              state <= S_STORE;
              if (thr_set != '0) begin
                search_bit   <= 8'h80;
                search_found <= '0;
                search_early <= 1'b0;
                line_fine    <= 8'h80;
                line_thr     <= 1'b1;
                state        <= S_RETUNE;
              end
            end else begin
              trim_bit <= trim_bit >> 1;
              trim     <= trim_next | (trim_bit >> 1);
            end
          end

        // FINE CODE AT THE PROGRAMMED THRESHOLD
        // The fine flip point is searched again with the threshold loads on,
        // so the stored codes match the line as it will run. The code found
        // without them is kept where the flip lies outside the fine range.
        S_RETUNE:
          if (timer == '0) begin
            timer        <= ACQUIRE_LAST;
            search_found <= search_next;
            if (!late_ref) search_early <= 1'b1;
            if (search_bit == 8'h01) begin
              if (search_valid) chosen_fine <= search_next + 8'd1;
              line_thr <= 1'b0;
              state    <= S_STORE;
            end else begin
              search_bit <= search_bit >> 1;
              line_fine  <= search_next | (search_bit >> 1);
            end
          end

        // STORE
        S_STORE: begin
          band_table[index] <= band_best;
          icp_table[index]  <= icp_code;
          len_table[index]  <= chosen_len;
          fine_table[index] <= chosen_fine;
          trim_table[index] <= trim;
          failed[index]     <= 1'b0;
          good_valid        <= 1'b1;
          good_band         <= band_best;
          good_icp          <= icp_code;
          good_len          <= chosen_len;
          good_fine         <= chosen_fine;
          good_trim         <= trim;
          if (ratio == RATIO_LAST) begin
            state <= S_FINISH;
          end else begin
            ratio <= ratio + 5'd1;
            state <= S_RATIO;
          end
        end

        // A ratio that fails keeps the codes of the last one that passed, or
        // the nearest band found when none has passed yet.
        S_FAIL: begin
          band_table[index] <= good_valid ? good_band : band_best;
          icp_table[index]  <= good_icp;
          len_table[index]  <= good_len;
          fine_table[index] <= good_fine;
          trim_table[index] <= good_trim;
          failed[index]     <= 1'b1;
          cal_fail          <= 1'b1;
          if (ratio == RATIO_LAST) begin
            state <= S_FINISH;
          end else begin
            ratio <= ratio + 5'd1;
            state <= S_RATIO;
          end
        end

        // READY
        S_FINISH: begin
          preset      <= 1'b0;
          hold        <= 1'b0;
          vpreset     <= TAP_MID;
          calibrating <= 1'b0;
          cal_done    <= 1'b1;
          finish      <= 1'b1;
          state       <= S_READY;
        end

        default: ;
      endcase
    end

endmodule
