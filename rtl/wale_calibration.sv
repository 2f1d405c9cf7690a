// Start-up sequencer with the band, pump code and line search of every ratio.
module wale_calibration (
  input  logic             ref_clk,
  input  logic             rst_n,
  input  logic             recal,
  input  logic [11:0]      fb_count,      // feedback edges, ref_clk domain
  input  logic             link_idle,     // ratio word acknowledged
  input  logic             locked,
  input  logic             line_busy,     // detector searching
  input  logic             line_failed,
  input  logic [3:0]       len_a,
  input  logic [7:0]       fine_a,
  input  logic [3:0]       len_b,
  input  logic [7:0]       fine_b,
  output logic             calibrating,
  output logic             finish,        // first cycle after calibration
  output logic             cal_done,
  output logic             cal_fail,
  output logic             div_rst_n,
  output logic             preset,
  output logic [3:0]       vpreset,
  output logic             hold,
  output logic [12:0]      word,          // {n, band, icp}
  output logic             update,
  output logic             restart,       // lock search starts
  output logic             acquire,       // detector searches both lines
  output logic [8:0][3:0]  band_table,    // indexed by ratio - 8
  output logic [8:0][3:0]  icp_table,
  output logic [8:0][3:0]  len_table_a,
  output logic [8:0][7:0]  fine_table_a,
  output logic [8:0][3:0]  len_table_b,
  output logic [8:0][7:0]  fine_table_b,
  output logic [8:0]       failed
);

  // COUNTS
  localparam logic [10:0] BIAS_LAST    = 11'd127;   // 2.56 us for the bias to settle
  localparam logic [10:0] LINK_LAST    = 11'd63;    // ratio word acknowledged within this
  localparam logic [10:0] SETTLE_LAST  = 11'd31;    // ring settles after a band change
  localparam logic [10:0] BAND_LAST    = 11'd127;   // band count over 128 cycles
  localparam logic [10:0] GAIN_LAST    = 11'd1023;  // gain count over 1024 cycles
  localparam logic [10:0] LOCK_LAST    = 11'd399;   // 8 us to lock at each ratio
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
  localparam logic [3:0] ICP_START    = 4'd4;
  localparam logic [7:0] FINE_MID     = 8'd128;

  // PUMP GAIN TARGET
  // The loop gain goes as Icp Kvco / N. Over 1024 reference cycles the count
  // spread between taps 6 and 4 is 1024 x 0.2 V x Kvco / (N fref), so Icp
  // times the spread stands for the gain at every ratio. The loop was
  // designed for 42 uA with Kvco = 0.6 N fref per volt, the middle of the
  // window in which bandwidth and peaking hold. Code 4 gives 40.9 uA, so its
  // target spread is 0.6 x 0.2 x 1024 x 42 / 40.9 = 126.
  localparam int GAIN_SPREAD = 126;
  localparam int GAIN_TARGET = GAIN_SPREAD * 390;   // code 4 is 390 units

  // Pump current in base-leg units: 30, plus 3 for icp0, 6 for icp1 and 12
  // for icp3, all times 13/7 with icp2.
  function automatic int pump_units(input int code);
    pump_units = (30 + 3 * (code % 2) + 6 * ((code / 2) % 2) + 12 * ((code / 8) % 2))
               * ((code / 4) % 2 == 1 ? 13 : 7);
  endfunction

  // Codes by rising current. icp2 scales every leg and icp3 is the largest
  // leg, so icp2 ranks above icp3.
  function automatic logic [3:0] rising_code(input logic [3:0] rank);
    rising_code = {rank[2], rank[3], rank[1:0]};
  endfunction

  // The code is the one whose current times the spread lands nearest the
  // target, so every boundary sits halfway between two neighbouring products.
  function automatic logic [3:0] gain_code(input logic [11:0] spread);
    int rank;
    rank = 0;
    for (int b = 0; b < 15; b++)
      if (int'(spread) < 2 * GAIN_SPREAD * pump_units(4)
                         / (pump_units(int'(rising_code(4'(b)))) + pump_units(int'(rising_code(4'(b + 1))))))
        rank = rank + 1;
    gain_code = rising_code(4'(rank));
  endfunction

  // Distance of a code's current times the spread from the target.
  function automatic logic [21:0] gain_miss(input logic [3:0] code, input logic [11:0] spread);
    int product;
    product = pump_units(int'(code)) * int'(spread);
    gain_miss = 22'(product > GAIN_TARGET ? product - GAIN_TARGET : GAIN_TARGET - product);
  endfunction

  // The top code short of the target, or the bottom code above it.
  function automatic logic gain_short(input logic [3:0] code, input logic [11:0] spread);
    int product;
    product = pump_units(int'(code)) * int'(spread);
    gain_short = (code == 4'd15 && product < GAIN_TARGET) || (code == 4'd0 && product > GAIN_TARGET);
  endfunction

  typedef enum logic [3:0] {
    S_BIAS, S_RATIO, S_SETUP, S_SEND, S_LINK, S_SETTLE, S_COUNT, S_RELEASE, S_LOCK,
    S_ACQUIRE, S_LINES, S_STORE, S_FAIL, S_FINISH, S_READY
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
  logic [3:0]  icp_code;
  logic        settle_long;

  logic [11:0] spread;
  logic [3:0]  spread_code;
  logic [21:0] spread_miss;
  logic        other_valid;
  logic [3:0]  other_band;
  logic        gain_retry;
  logic [3:0]  first_band;
  logic [3:0]  first_code;
  logic [21:0] first_miss;

  logic        good_valid;
  logic [3:0]  good_band;
  logic [3:0]  good_icp;
  logic [3:0]  good_len_a;
  logic [7:0]  good_fine_a;
  logic [3:0]  good_len_b;
  logic [7:0]  good_fine_b;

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

  // STROBES
  assign update  = state == S_SEND;
  assign restart = state == S_RELEASE || state == S_FINISH;
  assign acquire = state == S_ACQUIRE;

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
      good_valid   <= 1'b0;
      good_band    <= '0;
      good_icp     <= ICP_START;
      good_len_a   <= '0;
      good_fine_a  <= FINE_MID;
      good_len_b   <= '0;
      good_fine_b  <= FINE_MID;
      band_table   <= {9{4'd8}};
      icp_table    <= {9{ICP_START}};
      len_table_a  <= '0;
      fine_table_a <= {9{FINE_MID}};
      len_table_b  <= '0;
      fine_table_b <= {9{FINE_MID}};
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
          if (locked) state <= S_ACQUIRE;
          else if (timer == '0) state <= S_FAIL;

        // LINE SEARCH
        S_ACQUIRE: state <= S_LINES;

        S_LINES:
          if (!line_busy) begin
            if (line_failed) state <= S_FAIL;
            else             state <= S_STORE;
          end

        // STORE
        S_STORE: begin
          band_table[index]   <= band_best;
          icp_table[index]    <= icp_code;
          len_table_a[index]  <= len_a;
          fine_table_a[index] <= fine_a;
          len_table_b[index]  <= len_b;
          fine_table_b[index] <= fine_b;
          failed[index]       <= 1'b0;
          good_valid          <= 1'b1;
          good_band           <= band_best;
          good_icp            <= icp_code;
          good_len_a          <= len_a;
          good_fine_a         <= fine_a;
          good_len_b          <= len_b;
          good_fine_b         <= fine_b;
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
          band_table[index]   <= good_valid ? good_band : band_best;
          icp_table[index]    <= good_icp;
          len_table_a[index]  <= good_len_a;
          fine_table_a[index] <= good_fine_a;
          len_table_b[index]  <= good_len_b;
          fine_table_b[index] <= good_fine_b;
          failed[index]       <= 1'b1;
          cal_fail            <= 1'b1;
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
