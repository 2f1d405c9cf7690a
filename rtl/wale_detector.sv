// Bang-bang DLLs of the two detector lines, taking turns to relock.
module wale_detector #(
  parameter int READ_INTERVAL = 16
) (
  input  logic             ref_clk,
  input  logic             rst_n,
  input  logic             seen_a,
  input  logic             seen_b,
  input  logic             track,
  input  logic             acquire,
  input  logic             load,
  input  logic [3:0]       load_len_a,
  input  logic [7:0]       load_fine_a,
  input  logic [3:0]       load_len_b,
  input  logic [7:0]       load_fine_b,
  output logic [3:0]       len_a,
  output logic [7:0]       fine_a,
  output logic [3:0]       len_b,
  output logic [7:0]       fine_b,
  output logic             thr_on_a,
  output logic             thr_on_b,
  output logic             clear_a,
  output logic             clear_b,
  output logic             detect_a,
  output logic             detect_b,
  output logic             busy,
  output logic             failed,
  output logic             dll_lock,
  output logic [7:0][12:0] tap_ratio,     // tap k + 1 over tap k, 2^12 units
  output logic [7:0][12:0] tap_inverse    // tap k over tap k + 1
);

  localparam int STEP_BITS = $clog2(READ_INTERVAL);

  // A turn must hold the window's six cycles and leave the other line three
  // cycles of reading for the next turn's check.
  if (READ_INTERVAL < 10) begin : interval_check
    $error("READ_INTERVAL of %0d is below 10", READ_INTERVAL);
  end

  localparam logic [STEP_BITS-1:0] STEP_OPEN   = STEP_BITS'(0);
  localparam logic [STEP_BITS-1:0] STEP_LATE   = STEP_BITS'(1);  // late candidate computed
  localparam logic [STEP_BITS-1:0] STEP_EARLY  = STEP_BITS'(2);  // early candidate computed
  localparam logic [STEP_BITS-1:0] STEP_DECIDE = STEP_BITS'(4);
  localparam logic [STEP_BITS-1:0] STEP_SETTLE = STEP_BITS'(5);
  localparam logic [STEP_BITS-1:0] STEP_LAST   = STEP_BITS'(READ_INTERVAL - 1);

  localparam logic [3:0]        POSTPONE_LAST = 4'd8;
  localparam logic [3:0]        LEN_LAST      = 4'd8;
  localparam logic [7:0]        FINE_MID      = 8'd128;
  localparam logic signed [9:0] FINE_LOW      = 10'sd16;   // hop below this code
  localparam logic signed [9:0] FINE_HIGH     = 10'sd239;  // hop above this code
  localparam logic [2:0]        FLIP_LAST     = 3'd4;      // locked while a flip is this recent
  localparam logic [3:0]        DIVIDE_LAST   = 4'd12;

  // A fine code adds a fixed share of the line's delay at code 0, about
  // 1/617 at every length, so a line at code f has a delay in proportion to
  // 617 + f.
  localparam logic [10:0] FINE_BASE = 11'd617;

  // Taps 23% apart, until a search measures a pair.
  localparam logic [12:0] RATIO_NOMINAL   = 13'd5038;
  localparam logic [12:0] INVERSE_NOMINAL = 13'd3330;

  typedef enum logic [2:0] {P_IDLE, P_SCAN, P_AT, P_BELOW, P_CHOOSE} phase_t;

  logic [1:0]       seen_sync;
  logic [1:0][3:0]  len;
  logic [1:0][7:0]  fine;
  logic [1:0]       valid;
  logic [1:0]       thr_on;
  logic [1:0]       clear;
  logic [1:0]       detect;

  logic [STEP_BITS-1:0] step;
  logic             turn;          // 0 is line A
  logic             open;
  logic             taken;
  logic [3:0]       postponed;
  logic [1:0]       change_mask;   // codes changed at the last edge, by line
  logic             window_next;
  logic             window_line;
  logic             running;
  logic             next_turn;
  logic             next_other;
  logic             open_now;
  logic             other;

  logic [3:0]       late_len;
  logic [7:0]       late_fine;
  logic [3:0]       early_len;
  logic [7:0]       early_fine;
  logic [3:0]       window_len;
  logic [7:0]       window_fine;
  logic [2:0]       tap_below;
  logic             candidate_early;
  logic signed [9:0] step_fine;
  logic             hop_wanted;
  logic [12:0]      hop_coefficient;
  logic [10:0]      hop_base;
  logic [11:0]      hop_codes;
  logic signed [12:0] hop_fine;
  logic [3:0]       candidate_len;
  logic [7:0]       candidate_fine;

  logic [1:0]       late_last;
  logic [1:0][2:0]  since_flip;

  phase_t           phase;
  logic             line;          // line being searched
  logic [2:0]       read_step;
  logic             read_done;
  logic             read_late;
  logic             seen_early;
  logic [3:0]       search_len;
  logic [7:0]       search_bit;
  logic [7:0]       search_found;
  logic             search_early;
  logic [7:0]       search_next;
  logic             search_valid;
  logic [7:0]       flip_at_len;
  logic             valid_at_len;
  logic [7:0]       flip_below;
  logic             valid_below;
  logic [7:0]       distance_at_len;
  logic [7:0]       distance_below;
  logic [1:0]       line_failed;

  logic             divide_busy;
  logic             divide_second;
  logic [3:0]       divide_count;
  logic [2:0]       divide_pair;
  logic [10:0]      divide_upper;
  logic [10:0]      divide_lower;
  logic [11:0]      divide_remainder;
  logic [11:0]      divide_quotient;
  logic [10:0]      divide_divisor;
  logic             divide_take;
  logic             pair_start;
  logic [7:0]       tap_measured;

  // SYNCHRONIZER
  wale_sync #(.WIDTH(2)) seen_synchronizer (
    .clk   (ref_clk),
    .rst_n (rst_n),
    .in    ({seen_b, seen_a}),
    .out   (seen_sync)
  );

  // TURNS
  // A window whose decision was taken hands the turn to the other line. One
  // that was postponed is tried again by the same line. Postponement goes by
  // the other line's seen, not by the picker's stretch flag, which stays low
  // while stretch_en is off.
  assign running    = track && !busy;
  assign next_turn  = taken ? !turn : turn;
  assign next_other = !next_turn;
  assign open_now   = valid[next_turn] && (postponed == POSTPONE_LAST || !seen_sync[next_other]);
  assign other      = !turn;

  // A line is masked from the cycle its window opens to the one after its
  // codes change.
  assign window_next = step == STEP_LAST ? open_now : open && step < STEP_SETTLE;
  assign window_line = step == STEP_LAST ? next_turn : turn;

  // STEP CANDIDATES
  // The shorter code is worked out in cycle 1 of the window and the longer
  // one in cycle 2, through one multiplier, so the decision in cycle 4 is a
  // plain choice. Near either end of the fine range the line moves one tap
  // and the code is matched as (617 + f) times the tap ratio, less 617.
  assign window_len      = len[turn];
  assign window_fine     = fine[turn];
  assign candidate_early = step == STEP_EARLY;
  assign step_fine       = candidate_early ? $signed({2'b00, window_fine}) + 10'sd1
                                           : $signed({2'b00, window_fine}) - 10'sd1;
  assign hop_wanted      = candidate_early ? step_fine > FINE_HIGH && window_len != LEN_LAST
                                           : step_fine < FINE_LOW && window_len != 4'd0;
  assign tap_below       = 3'(window_len - 4'd1);
  assign hop_coefficient = candidate_early ? tap_inverse[window_len[2:0]] : tap_ratio[tap_below];
  assign hop_base        = 11'($signed({2'b00, FINE_BASE}) + 13'(step_fine));
  assign hop_codes       = 12'((24'(hop_base) * 24'(hop_coefficient) + 24'd2048) >> 12);

  always_comb begin
    hop_fine      = hop_wanted ? $signed({1'b0, hop_codes}) - $signed({2'b00, FINE_BASE}) : 13'(step_fine);
    candidate_len = hop_wanted ? (candidate_early ? window_len + 4'd1 : window_len - 4'd1) : window_len;
    if (hop_fine < 0)        candidate_fine = 8'd0;
    else if (hop_fine > 255) candidate_fine = 8'd255;
    else                     candidate_fine = hop_fine[7:0];
  end

  // SEARCH READS
  // A read is five cycles: codes applied with clear high, two cycles of
  // launches gathered, two synchronizer flops. Two cycles of gathering keep
  // a whole reference cycle of launches ahead of the first flop even where
  // the last decisions of a cycle come after its closing edge.
  assign read_done    = read_step == 3'd4;
  assign read_late    = seen_sync[line];
  assign search_next  = read_late ? search_found : search_found | search_bit;
  assign search_valid = (search_early || !read_late) && search_next != 8'hff;

  assign distance_at_len = flip_at_len > FINE_MID ? flip_at_len - FINE_MID : FINE_MID - flip_at_len;
  assign distance_below  = flip_below  > FINE_MID ? flip_below  - FINE_MID : FINE_MID - flip_below;

  // SEQUENCER
  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      len          <= '0;
      fine         <= {2{FINE_MID}};
      valid        <= '0;
      thr_on       <= '0;
      clear        <= '1;
      detect       <= '0;
      step         <= STEP_LAST;
      turn         <= 1'b1;
      open         <= 1'b0;
      taken        <= 1'b1;
      postponed    <= '0;
      change_mask  <= '0;
      late_len     <= '0;
      late_fine    <= FINE_MID;
      early_len    <= '0;
      early_fine   <= FINE_MID;
      late_last    <= '0;
      since_flip   <= {2{FLIP_LAST}};
      busy         <= 1'b0;
      phase        <= P_IDLE;
      line         <= 1'b0;
      read_step    <= '0;
      seen_early   <= 1'b0;
      search_len   <= '0;
      search_bit   <= 8'h80;
      search_found <= '0;
      search_early <= 1'b0;
      flip_at_len  <= '0;
      valid_at_len <= 1'b0;
      flip_below   <= '0;
      valid_below  <= 1'b0;
      line_failed  <= '0;
    end else if (load) begin
      // LOAD
      // An open window is dropped and the turn carries on from cycle 4 of the
      // same line, with both lines masked for the two cycles of the change.
      len        <= {load_len_b, load_len_a};
      fine       <= {load_fine_b, load_fine_a};
      valid      <= '1;
      thr_on     <= '0;
      clear      <= '1;
      detect     <= '0;
      step       <= STEP_SETTLE;
      open       <= 1'b0;
      change_mask <= '1;
      since_flip <= {2{FLIP_LAST}};
      busy       <= 1'b0;
      phase      <= P_IDLE;
    end else if (acquire) begin
      // SEARCH START
      len[0]      <= '0;
      fine[0]     <= FINE_MID;
      valid[0]    <= 1'b0;
      thr_on      <= 2'b01;
      clear       <= '1;
      detect      <= {track && valid[1], 1'b0};
      open        <= 1'b0;
      since_flip  <= {2{FLIP_LAST}};
      busy        <= 1'b1;
      phase       <= P_SCAN;
      line        <= 1'b0;
      read_step   <= '0;
      seen_early  <= 1'b0;
      line_failed <= '0;
    end else if (busy) begin
      read_step     <= read_done ? 3'd0 : read_step + 3'd1;
      clear[line]   <= 1'b0;
      detect[!line] <= track && valid[!line] && !change_mask[!line];
      change_mask   <= '0;

      case (phase)
        // LENGTH SCAN
        // Late counts only after early has been seen, since a line longer
        // than four periods reads early again.
        P_SCAN:
          if (read_done) begin
            clear[line] <= 1'b1;
            if (read_late && seen_early) begin
              search_len   <= len[line];
              search_bit   <= 8'h80;
              search_found <= '0;
              search_early <= 1'b0;
              fine[line]   <= 8'h80;
              phase        <= P_AT;
            end else if (len[line] == LEN_LAST) begin
              line_failed[line] <= 1'b1;
              phase             <= P_CHOOSE;
            end else begin
              if (!read_late) seen_early <= 1'b1;
              len[line] <= len[line] + 4'd1;
            end
          end

        // FINE SEARCH
        // The lock point is searched at the first late length and at the
        // one below it, and the two give the tap ratio of that pair.
        P_AT, P_BELOW:
          if (read_done) begin
            clear[line]  <= 1'b1;
            search_found <= search_next;
            if (!read_late) search_early <= 1'b1;
            if (search_bit == 8'h01) begin
              if (phase == P_AT) begin
                flip_at_len  <= search_next + 8'd1;
                valid_at_len <= search_valid;
                valid_below  <= 1'b0;
              end else begin
                flip_below   <= search_next + 8'd1;
                valid_below  <= search_valid;
              end
              if (phase == P_AT && search_len != '0) begin
                search_bit   <= 8'h80;
                search_found <= '0;
                search_early <= 1'b0;
                len[line]    <= search_len - 4'd1;
                fine[line]   <= 8'h80;
                phase        <= P_BELOW;
              end else begin
                phase <= P_CHOOSE;
              end
            end else begin
              search_bit <= search_bit >> 1;
              fine[line] <= search_next | (search_bit >> 1);
            end
          end

        // CHOICE
        // The lock point nearer mid-scale is kept. A line with neither in
        // range keeps the first late length at code 0.
        default: begin
          if (!line_failed[line]) begin
            if (valid_at_len && (!valid_below || distance_at_len <= distance_below)) begin
              len[line]  <= search_len;
              fine[line] <= flip_at_len;
            end else if (valid_below) begin
              len[line]  <= search_len - 4'd1;
              fine[line] <= flip_below;
            end else begin
              len[line]  <= search_len;
              fine[line] <= '0;
            end
          end
          valid[line]       <= 1'b1;
          thr_on[line]      <= 1'b0;
          clear[line]       <= 1'b1;
          detect[line]      <= 1'b0;
          change_mask[line] <= 1'b1;
          read_step         <= '0;
          if (line == 1'b0) begin
            len[1]     <= '0;
            fine[1]    <= FINE_MID;
            valid[1]   <= 1'b0;
            thr_on[1]  <= 1'b1;
            clear[1]   <= 1'b1;
            detect[1]  <= 1'b0;
            line       <= 1'b1;
            seen_early <= 1'b0;
            phase      <= P_SCAN;
          end else begin
            busy      <= 1'b0;
            phase     <= P_IDLE;
            step      <= STEP_SETTLE;
            turn      <= 1'b1;
            open      <= 1'b0;
            taken     <= 1'b1;
            postponed <= '0;
          end
        end
      endcase
    end else if (!track) begin
      thr_on      <= '0;
      clear       <= '1;
      detect      <= '0;
      step        <= STEP_LAST;
      turn        <= 1'b1;
      open        <= 1'b0;
      taken       <= 1'b1;
      postponed   <= '0;
      change_mask <= '0;
    end else begin
      step <= step == STEP_LAST ? '0 : step + STEP_BITS'(1);
      change_mask <= '0;
      detect      <= valid & ~change_mask & ~(window_next ? (window_line ? 2'b10 : 2'b01) : 2'b00);

      case (step)
        // TURN START
        STEP_LAST: begin
          turn              <= next_turn;
          open              <= open_now;
          taken             <= 1'b0;
          clear             <= '1;
          thr_on            <= '0;
          thr_on[next_turn] <= open_now;
          if (!open_now && postponed != POSTPONE_LAST) postponed <= postponed + 4'd1;
        end

        STEP_OPEN: clear <= '0;

        // DECISION
        // A reading taken while the other line read late is dropped, unless
        // eight windows in a row have been. From then on windows are taken
        // until one is taken with the other line early. Both seen are cleared
        // again, so the other line's reading for the next turn starts after
        // this one.
        STEP_DECIDE: begin
          clear <= '1;
          if (open) begin
            thr_on[turn] <= 1'b0;
            if (seen_sync[other] && postponed != POSTPONE_LAST) begin
              postponed <= postponed + 4'd1;
            end else begin
              if (!seen_sync[other]) postponed <= '0;
              taken           <= 1'b1;
              late_last[turn] <= seen_sync[turn];
              if (seen_sync[turn] != late_last[turn]) since_flip[turn] <= '0;
              else if (since_flip[turn] != FLIP_LAST) since_flip[turn] <= since_flip[turn] + 3'd1;
              if (seen_sync[turn]) begin
                len[turn]  <= late_len;
                fine[turn] <= late_fine;
              end else begin
                len[turn]  <= early_len;
                fine[turn] <= early_fine;
              end
            end
          end
        end

        STEP_SETTLE: clear <= '0;

        default: ;
      endcase

      if (step == STEP_LATE) begin
        late_len  <= candidate_len;
        late_fine <= candidate_fine;
      end
      if (step == STEP_EARLY) begin
        early_len  <= candidate_len;
        early_fine <= candidate_fine;
      end
    end

  // TAP RATIOS
  // The two lock points of a search at neighbouring lengths give the pair's
  // ratio as (617 + f_lower) / (617 + f_upper), divided out bit by bit while
  // the next line is searched. A pair not yet measured takes the latest
  // measured one.
  assign pair_start     = busy && phase == P_CHOOSE && !line_failed[line] && valid_at_len && valid_below
                          && !divide_busy;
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
    end else if (pair_start) begin
      divide_busy      <= 1'b1;
      divide_second    <= 1'b0;
      divide_count     <= DIVIDE_LAST;
      divide_pair      <= 3'(search_len - 4'd1);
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
        for (int k = 0; k < 8; k++)
          if (3'(k) == divide_pair || !tap_measured[k]) tap_ratio[k] <= {divide_quotient, divide_take};
        divide_second    <= 1'b1;
        divide_count     <= DIVIDE_LAST;
        divide_remainder <= {1'b0, divide_upper};
        divide_quotient  <= '0;
      end else begin
        for (int k = 0; k < 8; k++)
          if (3'(k) == divide_pair || !tap_measured[k]) tap_inverse[k] <= {divide_quotient, divide_take};
        tap_measured[divide_pair] <= 1'b1;
        divide_busy               <= 1'b0;
      end
    end

  // OUTPUTS
  assign {len_b, len_a}           = len;
  assign {fine_b, fine_a}         = fine;
  assign {thr_on_b, thr_on_a}     = thr_on;
  assign {clear_b, clear_a}       = clear;
  assign {detect_b, detect_a}     = detect;
  assign failed                   = |line_failed;
  assign dll_lock                 = running && since_flip[0] != FLIP_LAST && since_flip[1] != FLIP_LAST;

endmodule
