// Detector bench controller: DLL lock, trim, threshold relock and droop ramps on the line pair.
module detector_control (
  input  logic [2:0]  sense,        // {late_det, late_ref, clk}
  input  logic [13:0] relock_high,  // {thr2_relative, thr4_relative, thr4_len, thr4_fine}
  input  logic [8:0]  search_setup, // {ramp_per_code, check_shorter}
  input  logic [15:0] shorter_setup, // {shorter_scale, shorter_ramp}
  input  logic [30:0] setup,        // {slow, go, droop30, hold[3:0], lock_len, lock_fine, thr2_len, thr2_fine}
  output logic [15:0] status,       // {fail, done, ready, segment[2:0], droop[9:0]}
  output logic [19:0] codes         // {len[3:0], fine[7:0], thr[2:0], trim[4:0]}
);

  // Droop in steps of 0.05% of nominal vtile.
  localparam logic [9:0] RAMP_STEP         = 10'd2;    // 0.1%
  localparam logic [9:0] BACK_LEAST        = 10'd4;    // 0.2%
  localparam logic [9:0] RESTART_BACK      = 10'd10;   // 0.5%
  localparam logic [9:0] FALLBACK_LOW      = 10'd20;   // 1%
  localparam logic [9:0] RAMP_SPAN         = 10'd80;   // 4%
  localparam logic [9:0] TABLE_DROOP       = 10'd100;  // 5%
  localparam logic [9:0] DROOP_LARGE       = 10'd600;  // 30%
  localparam logic [7:0] STEP_FIRST        = 8'd2;
  localparam logic [7:0] STEP_LAST         = 8'd64;
  localparam logic [3:0] LEN_LAST          = 4'd8;
  localparam logic [2:0] SETTING_LOW       = 3'd2;
  localparam logic [2:0] SETTING_HIGH      = 3'd4;
  localparam logic [3:0] TABLE_HOLD        = 4'd4;
  localparam logic [4:0] TRIM_MID          = 5'd16;
  localparam logic [4:0] TRIM_TOP          = 5'd31;
  localparam logic [7:0] WINDOW_LOCK       = 8'd16;
  localparam logic [7:0] WINDOW_RELOCK     = 8'd5;
  localparam logic [6:0] CARRY_SPAN        = 7'd16;

  typedef enum logic [3:0] {
    START, TABLE_LONGEST, TABLE_MID_FINE, TABLE_HIGH_THR, TABLE_LOW_FINE, TABLE_SHORTEST, WAIT,
    LOCK, TRIM, RAMP, LARGE, SHORTEST_AGAIN, FINISHED
  } phase_t;

  logic       clk, late_ref, late_det;
  logic       slow, go, droop30;
  logic [3:0] wait_read;     // launches skipped after a code change
  logic [3:0] hold;
  logic [3:0] start_len  [3];
  logic [7:0] start_fine [3];
  logic       relative [3];  // start_fine is a drop from the lock found without threshold
  logic [7:0] ramp_per_code; // expected trip per fine code of drop, in 64ths of a droop step
  logic       check_shorter; // the table cannot show that the next shorter length reads early
  logic [7:0] shorter_scale; // fine step below the estimated length over the step there, in 64ths
  logic [7:0] shorter_ramp;  // ramp_per_code at the length below the estimate

  assign {late_det, late_ref, clk} = sense;
  assign {slow, go, droop30, hold, start_len[0], start_fine[0], start_len[1], start_fine[1]} = setup;
  assign {relative[1], relative[2], start_len[2], start_fine[2]} = relock_high;
  assign relative[0] = 1'b0;
  assign {ramp_per_code, check_shorter} = search_setup;
  assign {shorter_scale, shorter_ramp} = shorter_setup;

  phase_t     phase;
  logic [3:0] age;           // rising edges since the codes last changed
  logic [3:0] len;
  logic [7:0] fine;
  logic [2:0] thr;
  logic [4:0] trim;
  logic [9:0] droop;         // level of the launch now in flight
  logic [9:0] droop_last;    // level of the launch before it, whose reading is taken at this edge
  logic [2:0] segment;
  logic       done, fail, ready;

  // Search state
  logic       window;        // bisecting a window around the start code
  logic       low_known;     // low has read early, not only been assumed
  logic       high_known;    // high has read late, not only been assumed
  logic       seen_early;
  logic       bisect;
  logic [7:0] step;          // doubles with every step the same way
  logic       came_down;     // high holds a late code at this length
  logic       first_step;    // no decision yet in this search
  logic       checking;      // reading it now
  logic       carry_checking; // reading fine 127 below a lock just past the top bit's carry
  logic [7:0] carry_code;
  logic [7:0] low, high;
  logic [1:0] level;         // 0 lock, 1 threshold 2, 2 threshold 4
  logic [7:0] lock_fine;
  logic [3:0] plain_len;     // lock without threshold
  logic [7:0] plain_fine;
  logic [3:0] relock_len  [3];
  logic [7:0] relock_fine [3];
  logic [7:0] drop [3];
  logic [15:0] scaled_drop [3];
  logic       shorter;       // the first lock lies at the length below the estimate
  logic [7:0] ramp_rate;
  logic [4:0] trim_bit, trim_base;
  logic [1:0] ramp_index;    // fine code lock+1, lock, lock-1
  logic [9:0] ramp_start;
  logic [9:0] ramp_limit;
  logic [9:0] trip_low;      // first trip at the 2.5% setting
  logic [7:0] drop_low;      // fine codes from the first lock to the 2.5% relock

  logic [3:0] count;
  logic       read_first, read_second, pair_late, decided;
  logic       late_search;
  logic [7:0] low_new, high_new, found_fine;
  logic       found;
  logic [7:0] window_low, window_high;
  logic       window_low_known, window_high_known, window_left, window_adjacent;
  logic [4:0] trim_low;

  assign status = {fail, done, ready, segment, droop};
  assign codes  = {len, fine, thr, trim};

  // DECISION TIMING
  // Everything runs on the rising edge. A sense amplifier's reading is taken
  // just before the edge that starts its next evaluation, because a reading
  // near the trip can take most of a period to settle. It belongs to the
  // launch two edges back. Codes and droop change with a launch, so that launch
  // is mixed. After a large code step the line still settles for about a
  // period (14 ps at ss_1v71_125c one period after a step of the whole fine
  // code), so with a short period (slow set) the first decision of a search,
  // which follows a threshold or length change, skips one more launch. A pair
  // counts as late when either launch reads late, so a late first launch
  // decides without the second.
  assign wait_read   = slow && first_step ? 4'd4 : 4'd3;
  assign count       = age == 4'd15 ? age : age + 4'd1;
  assign late_search = phase == TRIM ? late_det : late_ref;
  assign read_first  = count == wait_read;
  assign read_second = count == wait_read + 4'd1;
  assign pair_late   = late_search;
  assign decided     = (read_first && late_search) || read_second;

  // WINDOW AROUND THE START
  // A search starts at the bench's estimate with the codes a few steps either
  // side taken as early and late, and halves that window. A bound that the
  // halving reaches without a reading is read at the end, and a bound that
  // reads the other way hands the search to the stepping search below.
  assign window_low        = pair_late ? low : fine;
  assign window_high       = pair_late ? fine : high;
  assign window_low_known  = pair_late ? low_known : 1'b1;
  assign window_high_known = pair_late ? 1'b1 : high_known;
  assign window_adjacent   = window_high - window_low <= 8'd1;
  assign window_left       = (fine == high && !high_known && !pair_late) || (fine == low && !low_known && pair_late);

  // STEPPING SEARCH
  assign low_new    = pair_late ? low : fine;
  assign high_new   = pair_late ? fine : high;
  assign found      = bisect ? high_new - low_new <= 8'd1
                             : pair_late && seen_early && (fine - low <= 8'd1 || fine < low);
  assign found_fine = bisect ? high_new : fine;
  assign trim_low   = pair_late ? trim_base : trim;

  // RELOCK START
  // The table's estimates can miss the lock by tens of codes, mostly by the
  // same amount with and without threshold, so a relock expected at the
  // length of the first lock starts the estimated drop below the code that
  // lock found.
  // A first lock at the length below the estimate takes the drops in that
  // length's fine steps.
  always_comb
    for (int which = 0; which < 3; which++) begin
      scaled_drop[which] = 16'(({8'd0, start_fine[which]} * {8'd0, shorter_scale}) >> 6);
      drop[which]        = !shorter ? start_fine[which]
                         : scaled_drop[which] > 16'd255 ? 8'd255 : scaled_drop[which][7:0];
      relock_len[which]  = relative[which] ? plain_len : start_len[which];
      relock_fine[which] = !relative[which] ? start_fine[which]
                         : plain_fine > drop[which] ? plain_fine - drop[which] : 8'd0;
    end

  assign ramp_rate = shorter ? shorter_ramp : ramp_per_code;

  always_ff @(posedge clk) begin
    age        <= count;
    droop_last <= droop;

    case (phase)
      // TABLE RUN
      START: begin
        age     <= '0;
        len     <= LEN_LAST;
        fine    <= 8'd255;
        thr     <= '0;
        trim    <= TRIM_MID;
        segment <= 3'd1;
        phase   <= TABLE_LONGEST;
      end

      // The middle point sits below the carry into the top fine bit, where
      // the slower edge can lose several codes of delay, so that the lock
      // estimate stays on the side that the DLL reaches first.
      TABLE_LONGEST:
        if (count == hold) begin
          age     <= '0;
          fine    <= 8'd127;
          thr     <= SETTING_LOW;
          segment <= 3'd2;
          phase   <= TABLE_MID_FINE;
        end

      TABLE_MID_FINE:
        if (count == TABLE_HOLD + {3'd0, slow}) begin
          age        <= '0;
          fine       <= 8'd255;
          thr        <= SETTING_HIGH;
          droop      <= TABLE_DROOP;
          segment    <= 3'd3;
          phase      <= TABLE_HIGH_THR;
        end

      TABLE_HIGH_THR:
        if (count == TABLE_HOLD + {3'd0, slow}) begin
          age        <= '0;
          fine       <= '0;
          thr        <= '0;
          droop      <= '0;
          segment    <= 3'd4;
          phase      <= TABLE_LOW_FINE;
        end

      TABLE_LOW_FINE:
        if (count == TABLE_HOLD + {3'd0, slow}) begin
          age     <= '0;
          len     <= '0;
          segment <= 3'd5;
          phase   <= TABLE_SHORTEST;
        end

      TABLE_SHORTEST:
        if (count == TABLE_HOLD + {3'd0, slow}) begin
          segment <= '0;
          ready   <= 1'b1;
          phase   <= WAIT;
        end

      // The bench sets the start codes from the table and then raises go.
      WAIT:
        if (go && check_shorter && start_len[0] != 4'd0) begin
          age        <= '0;
          ready      <= 1'b0;
          level      <= 2'd0;
          len        <= start_len[0] - 4'd1;
          fine       <= 8'd255;
          window     <= 1'b0;
          seen_early <= 1'b0;
          bisect     <= 1'b0;
          came_down  <= 1'b0;
          checking   <= 1'b1;
          first_step <= 1'b1;
          phase      <= LOCK;
        end else if (go) begin
          age        <= '0;
          ready      <= 1'b0;
          start_search(2'd0, start_len[0], start_fine[0], WINDOW_LOCK);
        end

      // LOCK AND RELOCK
      // The window search runs first. Outside it, step upward until a late
      // pair follows an early one, then halve the last step until the two
      // codes are adjacent. A late pair before any early one steps down. The
      // step starts at two codes and doubles with every step the same way, so
      // a start far from the lock costs few decisions.
      // The first lock must also be at the shortest length whose top code
      // reads late, as the DLL's own search from the shortest length finds it.
      // Unless the table already shows it well short of the period, the top
      // code of the length below the estimate is read first, and the search
      // steps down from there when it reads late.
      LOCK:
        if (decided && carry_checking) begin
          age            <= '0;
          first_step     <= 1'b0;
          carry_checking <= 1'b0;
          if (!pair_late) begin
            accept_lock(carry_code);
          end else begin
            high       <= fine;
            came_down  <= 1'b1;
            fine       <= fine - STEP_FIRST;
            step       <= STEP_FIRST << 1;
          end
        end else if (decided && checking) begin
          age        <= '0;
          first_step <= 1'b0;
          checking   <= 1'b0;
          if (!pair_late) begin
            start_search(2'd0, start_len[0], start_fine[0], WINDOW_LOCK);
          end else begin
            shorter    <= 1'b1;
            high       <= fine;
            came_down  <= 1'b1;
            fine       <= fine - STEP_FIRST;
            step       <= STEP_FIRST << 1;
          end
        end else if (decided && window && !window_left) begin
          age        <= '0;
          first_step <= 1'b0;
          low        <= window_low;
          high       <= window_high;
          low_known  <= window_low_known;
          high_known <= window_high_known;
          if (!window_adjacent)
            fine <= window_low + ((window_high - window_low) >> 1);
          else if (!window_high_known)
            fine <= window_high;
          else if (!window_low_known)
            fine <= window_low;
          else
            finish_search(window_high);
        end else if (decided) begin
          age        <= '0;
          first_step <= 1'b0;
          window     <= 1'b0;
          if (found) begin
            finish_search(found_fine);
          end else if (bisect) begin
            low  <= low_new;
            high <= high_new;
            fine <= low_new + ((high_new - low_new) >> 1);
          end else if (pair_late && seen_early) begin
            bisect <= 1'b1;
            high   <= fine;
            fine   <= low + ((fine - low) >> 1);
          end else if (pair_late) begin
            step      <= step == STEP_LAST ? step : step << 1;
            high      <= fine;
            came_down <= 1'b1;
            if (fine > step) begin
              fine <= fine - step;
            end else if (fine != 8'd0) begin
              fine <= '0;
            end else if (len != 4'd0) begin
              // The table's estimate at the shorter length is too poor to
              // step from, so the whole fine range is halved there.
              len        <= len - 4'd1;
              fine       <= 8'd128;
              low        <= '0;
              high       <= 8'd255;
              bisect     <= 1'b1;
              seen_early <= 1'b1;
              came_down  <= 1'b0;
            end else begin
              fail  <= 1'b1;
              done  <= 1'b1;
              phase <= FINISHED;
            end
          end else if (came_down) begin
            seen_early <= 1'b1;
            bisect     <= 1'b1;
            low        <= fine;
            fine       <= fine + ((high - fine) >> 1);
          end else begin
            seen_early <= 1'b1;
            low        <= fine;
            step       <= step == STEP_LAST ? step : step << 1;
            if (fine != 8'd255) begin
              fine <= fine > 8'd255 - step ? 8'd255 : fine + step;
            end else if (len != LEN_LAST) begin
              // The next length starts at fine 0, and a late pair there locks.
              len  <= len + 4'd1;
              fine <= '0;
              low  <= '0;
              step <= STEP_FIRST;
            end else begin
              fail  <= 1'b1;
              done  <= 1'b1;
              phase <= FINISHED;
            end
          end
        end

      // TRIM
      // Binary search for the lowest trim code at which the detect line reads late.
      TRIM:
        if (decided) begin
          age        <= '0;
          first_step <= 1'b0;
          trim_base  <= trim_low;
          if (trim_bit == 5'd1) begin
            trim <= trim_low == TRIM_TOP ? TRIM_TOP : trim_low + 5'd1;
            thr  <= SETTING_LOW;
            start_search(2'd1, relock_len[1], relock_fine[1], WINDOW_RELOCK);
          end else begin
            trim_bit <= trim_bit >> 1;
            trim     <= trim_low + (trim_bit >> 1);
          end
        end

      // RAMPS
      // Fine ramps of 0.1% a launch at lock+1, lock and lock-1, and every
      // launch is read. The first ramp at each setting starts below the trip
      // expected from the fine codes between the two locks, and the next two
      // below the trip found before. After a late reading the line reads late
      // for a few launches more at a level just under the trip, so each start
      // lies an eighth of the trip below it.
      RAMP:
        if (segment == '0) begin
          // One quiet launch before a restart, so that the run shows a gap.
          age        <= '0;
          segment    <= (level == 2'd1 ? 3'd1 : 3'd4) + {1'b0, ramp_index};
          droop      <= ramp_start;
        end else if ((count == 4'd3 || count == 4'd4) && late_det) begin
          // A launch at the first level reads late: start again lower.
          age        <= '0;
          segment    <= '0;
          ramp_start <= sat_sub(ramp_start, RESTART_BACK);
          ramp_limit <= sat_sub(ramp_start, RESTART_BACK) + RAMP_SPAN;
          droop      <= sat_sub(ramp_start, RESTART_BACK);
        end else if (count >= 4'd3) begin
          if (late_det) begin
            age <= '0;
            if (level == 2'd1 && ramp_index == 2'd0) trip_low <= droop_last;
            if (ramp_index == 2'd2) begin
              droop      <= '0;
              segment    <= '0;
              if (level == 2'd1) begin
                thr        <= SETTING_HIGH;
                start_search(2'd2, relock_len[2], relock_fine[2], WINDOW_RELOCK);
              end else if (droop30) begin
                fine       <= lock_fine;
                droop      <= DROOP_LARGE;
                segment    <= 3'd7;
                phase      <= LARGE;
              end else begin
                age   <= '0;
                len   <= '0;
                fine  <= '0;
                thr   <= '0;
                phase <= SHORTEST_AGAIN;
              end
            end else begin
              ramp_index <= ramp_index + 2'd1;
              fine       <= ramp_index == 2'd0 || lock_fine == 8'd0 ? lock_fine : lock_fine - 8'd1;
              segment    <= segment + 3'd1;
              ramp_start <= below(droop_last);
              ramp_limit <= below(droop_last) + RAMP_SPAN;
              droop      <= below(droop_last);
            end
          end else if (droop >= ramp_limit) begin
            fail  <= 1'b1;
            done  <= 1'b1;
            phase <= FINISHED;
          end else begin
            droop <= droop + RAMP_STEP;
          end
        end

      // LARGE DROOP
      // Two clean launches at 30% are read by the bench from the waveform.
      LARGE:
        if (count == 4'd5) begin
          age     <= '0;
          droop   <= '0;
          segment <= '0;
          len     <= '0;
          fine    <= '0;
          thr     <= '0;
          phase   <= SHORTEST_AGAIN;
        end

      // The shortest code once more, which the bench compares with the
      // table's to show that the sample's mismatch held through the run.
      SHORTEST_AGAIN:
        if (count == TABLE_HOLD + {3'd0, slow}) begin
          done  <= 1'b1;
          phase <= FINISHED;
        end

      default: ;
    endcase
  end

  // HELPERS
  task automatic start_search(input logic [1:0] next_level, input logic [3:0] next_len,
                              input logic [7:0] next_fine, input logic [7:0] width);
    level      <= next_level;
    len        <= next_len;
    fine       <= next_fine;
    low        <= next_fine > width ? next_fine - width : '0;
    high       <= next_fine < 8'd255 - width ? next_fine + width : 8'd255;
    low_known  <= 1'b0;
    high_known <= 1'b0;
    window     <= 1'b1;
    seen_early <= 1'b0;
    bisect     <= 1'b0;
    step       <= STEP_FIRST;
    came_down  <= 1'b0;
    first_step <= 1'b1;
    phase      <= LOCK;
  endtask

  // The slower edge can lose several codes of delay at the carry into the top
  // fine bit, so a lock found just above it may have a lower one below it,
  // which the DLL stepping upward would find first. Fine 127 is read, and
  // the search goes on downward from there when it reads late.
  task automatic finish_search(input logic [7:0] code);
    seen_early <= 1'b0;
    bisect     <= 1'b0;
    window     <= 1'b0;
    if (code[7] && code[6:0] < CARRY_SPAN) begin
      carry_code     <= code;
      carry_checking <= 1'b1;
      fine           <= 8'd127;
    end else begin
      accept_lock(code);
    end
  endtask

  // A lock found goes to the trim or, after a threshold relock, to the ramps
  // at lock+1.
  task automatic accept_lock(input logic [7:0] code);
    lock_fine  <= code;
    if (level == 2'd0) begin
      plain_len  <= len;
      plain_fine <= code;
      fine       <= code;
      start_trim();
    end else begin
      if (level == 2'd1)
        drop_low <= len == plain_len && code <= plain_fine ? plain_fine - code : 8'd0;
      fine       <= code == 8'd255 ? code : code + 8'd1;
      ramp_index <= '0;
      ramp_start <= ramp_first(code);
      ramp_limit <= ramp_first(code) + RAMP_SPAN;
      droop      <= ramp_first(code);
      segment    <= level == 2'd1 ? 3'd1 : 3'd4;
      phase      <= RAMP;
    end
  endtask

  task automatic start_trim();
    first_step <= 1'b1;
    trim_bit   <= TRIM_MID;
    trim_base  <= '0;
    trim       <= TRIM_MID;
    phase      <= TRIM;
  endtask

  // The trip that the drop from the first lock sets. At the 5% setting it is
  // the 2.5% trip scaled by the ratio of the two drops, which leaves out the
  // table's supply sensitivity. A relock at another length gives no drop, so
  // its first ramp starts at 1% for the 2.5% setting and at one and a half
  // times the 2.5% trip for the 5% setting.
  function automatic logic [9:0] ramp_first(input logic [7:0] code);
    logic [15:0] product;
    logic [17:0] scaled;
    if (len != plain_len || code > plain_fine || (level == 2'd2 && drop_low == 8'd0))
      return level == 2'd1 ? FALLBACK_LOW : sat_sub(trip_low + (trip_low >> 1), BACK_LEAST);
    if (level == 2'd2) begin
      scaled = ({8'd0, trip_low} * {10'd0, plain_fine - code}) / {10'd0, drop_low};
      return below(scaled > 18'd1023 ? 10'd1023 : scaled[9:0]);
    end
    product = {8'd0, plain_fine - code} * {8'd0, ramp_rate};
    return below(10'(product >> 6));
  endfunction

  function automatic logic [9:0] below(input logic [9:0] trip);
    return sat_sub(trip, trip >> 3 > BACK_LEAST ? trip >> 3 : BACK_LEAST);
  endfunction

  function automatic logic [9:0] sat_sub(input logic [9:0] value, input logic [9:0] amount);
    return value > amount ? value - amount : '0;
  endfunction

  initial begin
    phase      = START;
    age        = '0;
    len        = '0;
    fine       = '0;
    thr        = '0;
    trim       = TRIM_MID;
    droop      = '0;
    droop_last = '0;
    segment    = '0;
    ready      = 1'b0;
    checking   = 1'b0;
    carry_checking = 1'b0;
    shorter    = 1'b0;
    window     = 1'b0;
    done       = 1'b0;
    fail       = 1'b0;
  end

endmodule
