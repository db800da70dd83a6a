// Phase scan of one lane's delay line. A full scan steps the code from 0 to 127, and at
// each code clears the lane's FIFO and checker, waits settle_words and then counts errors
// and fully checked words over window_words. The longest passing run with both edges
// inside the range sets the code at its centre (a tie goes to the run centred nearest
// code 63.5, then to the lower), and the widest step between successive run starts is
// the eye pitch. A retrain rescans track_width codes either side of each kept edge, moves
// one pitch over when a window clipped at the range's end has lost its edge, and only
// then falls back to a full scan; a forced code is applied without any scan. The moved
// windows also carry the drift that the other edge has just shown, since the eye one
// pitch over has drifted with it.
module pitar_phase_scan #(
  parameter int ERROR_WIDTH = 16
) (
  input  logic                   clk,
  input  logic                   rstb,
  input  logic                   start,
  input  logic                   retrain,
  input  logic                   force_enable,
  input  logic [6:0]             force_code,
  input  logic [7:0]             settle_words,
  input  logic [7:0]             window_words,
  input  logic [3:0]             track_width,

  // checker counts since the last clear, counted only while window is high
  input  logic [ERROR_WIDTH-1:0] errors,
  input  logic [7:0]             checked_words,
  // sticky FIFO overflow or underflow since the last clear
  input  logic                   fifo_error,

  output logic [6:0]             code,
  output logic                   clear,
  output logic                   window,
  output logic                   busy,
  output logic                   done,
  output logic                   done_toggle,
  output logic                   bad,
  output logic [6:0]             left,
  output logic [6:0]             right,
  output logic [6:0]             pitch,
  output logic                   fallback,
  output logic                   pitch_moved,
  output logic                   forced,

  // one cycle per scanned code
  output logic                   result_valid,
  output logic [6:0]             result_code,
  output logic                   result_pass,
  output logic [ERROR_WIDTH-1:0] result_errors
);

  localparam logic [6:0] FIRST  = 7'd0;
  localparam logic [6:0] LAST   = 7'd127;
  // twice the middle of the range, code 63.5
  localparam logic [7:0] MIDDLE = 8'd127;
  // shortest run whose start counts for the pitch
  localparam logic [7:0] PITCH_RUN = 8'd4;

  typedef enum logic [1:0] {
    IDLE,
    SCAN,
    FINAL,
    REPORT
  } state_t;

  state_t     state;
  logic [8:0] word;
  logic [8:0] last_word;

  // The checker counts are complete one cycle after the last window word. That
  // cycle is also the next code's clear, so the counts are judged before they drop.
  logic       judge;
  logic [6:0] judged_code;
  logic       pass;

  // runs of the full scan
  logic       in_run;
  logic [6:0] run_left;
  logic [7:0] run_length;
  logic [7:0] run_sum;
  logic [7:0] run_distance;
  logic       run_better;
  logic [6:0] best_left;
  logic [6:0] best_right;
  logic [7:0] best_length;
  logic [7:0] best_distance;
  logic       run_ends;
  logic [7:0] ended_length;
  logic       run_started;
  logic [6:0] last_start;
  logic [6:0] start_step;
  logic [6:0] best_pitch;

  // edge tracking
  logic       kept;
  logic       tracking;
  logic       moved;
  logic       side;
  logic [6:0] left_low;
  logic [6:0] left_high;
  logic [6:0] right_low;
  logic [6:0] right_high;
  logic [6:0] scan_end;
  logic       judged_side;
  logic       judged_first;
  logic       previous_pass;
  logic       found_left;
  logic       found_right;
  logic [6:0] new_left;
  logic [6:0] new_right;
  logic       track_ok;
  logic       move_up;
  logic       move_down;

  // window placement, shared by the first windows and the moved ones
  logic signed [9:0] anchor_left;
  logic signed [9:0] anchor_right;
  logic signed [9:0] reach;
  logic signed [9:0] drift;
  logic [6:0]        place_left_low;
  logic [6:0]        place_left_high;
  logic [6:0]        place_right_low;
  logic [6:0]        place_right_high;

  logic       begin_force;
  logic       begin_full;
  logic       begin_track;
  logic       begin_move;
  logic       fall_back;

  function automatic logic [6:0] centre_of(input logic [6:0] low, input logic [6:0] high);
    logic [6:0] span;
    span = high - low;
    return low + (span >> 1);
  endfunction

  function automatic logic [6:0] clip(input logic signed [9:0] value);
    if (value < 10'sd0)
      return FIRST;
    else if (value > 10'sd127)
      return LAST;
    else
      return value[6:0];
  endfunction

  assign clear  = (state == SCAN) && (word == '0);
  assign window = (state == SCAN) && (word >= {1'b0, settle_words});

  assign last_word = {1'b0, settle_words} + {1'b0, window_words} - 9'd1;
  assign pass      = (errors == '0) && !fifo_error && (checked_words == window_words)
                     && (window_words != '0);

  assign scan_end = !tracking ? LAST : (side ? right_high : left_high);
  assign track_ok = found_left && found_right && (new_left <= new_right);

  // A window reaches the end of the range when its edge lies within track_width of it.
  assign move_up   = (left_low == FIRST) && !found_left;
  assign move_down = (right_high == LAST) && !found_right;

  assign begin_force = (state == IDLE) && (start || retrain) && force_enable;
  assign begin_full  = (state == IDLE) && !force_enable && (start || (retrain && !kept));
  assign begin_track = (state == IDLE) && !force_enable && !start && retrain && kept;
  assign begin_move  = (state == REPORT) && tracking && !track_ok && !moved && (pitch != '0)
                       && (move_up || move_down);
  assign fall_back   = (state == REPORT) && tracking && !track_ok && !begin_move;

  // An eye that drifted the whole track width would put its edge on a moved window's first
  // code, which has no neighbour and never counts as an edge, so the moved windows add the
  // drift of the edge that was found.
  always_comb begin
    drift = '0;
    if (move_up && found_right)
      drift = $signed({3'b000, new_right}) - $signed({3'b000, right});
    else if (!move_up && found_left)
      drift = $signed({3'b000, new_left}) - $signed({3'b000, left});
  end

  always_comb begin
    anchor_left  = $signed({3'b000, left});
    anchor_right = $signed({3'b000, right});
    if (state == REPORT && move_up) begin
      anchor_left  = anchor_left + $signed({3'b000, pitch}) + drift;
      anchor_right = anchor_right + $signed({3'b000, pitch}) + drift;
    end else if (state == REPORT) begin
      anchor_left  = anchor_left - $signed({3'b000, pitch}) + drift;
      anchor_right = anchor_right - $signed({3'b000, pitch}) + drift;
    end
  end

  assign reach            = $signed({6'b000000, track_width});
  assign place_left_low   = clip(anchor_left - reach);
  assign place_left_high  = clip(anchor_left + reach);
  assign place_right_low  = clip(anchor_right - reach);
  assign place_right_high = clip(anchor_right + reach);

  // code stepping
  always_ff @(posedge clk or negedge rstb) begin
    if (!rstb) begin
      state        <= IDLE;
      word         <= '0;
      code         <= FIRST;
      judge        <= 1'b0;
      judged_code  <= FIRST;
      judged_side  <= 1'b0;
      judged_first <= 1'b0;
      busy         <= 1'b0;
      done         <= 1'b0;
      done_toggle  <= 1'b0;
      bad          <= 1'b0;
      left         <= '0;
      right        <= '0;
      pitch        <= '0;
      kept         <= 1'b0;
      tracking     <= 1'b0;
      moved        <= 1'b0;
      side         <= 1'b0;
      fallback     <= 1'b0;
      pitch_moved  <= 1'b0;
      forced       <= 1'b0;
      left_low     <= FIRST;
      left_high    <= FIRST;
      right_low    <= FIRST;
      right_high   <= FIRST;
    end else begin
      judge        <= (state == SCAN) && (word == last_word);
      judged_code  <= code;
      judged_side  <= side;
      judged_first <= tracking && (code == (side ? right_low : left_low));

      case (state)
        IDLE: begin
          if (begin_force) begin
            // no scan, so the kept edges and pitch stay for a later retrain
            code        <= force_code;
            done        <= 1'b1;
            done_toggle <= !done_toggle;
            bad         <= 1'b0;
            fallback    <= 1'b0;
            pitch_moved <= 1'b0;
            forced      <= 1'b1;
          end else if (begin_full) begin
            state       <= SCAN;
            word        <= '0;
            code        <= FIRST;
            busy        <= 1'b1;
            done        <= 1'b0;
            bad         <= 1'b0;
            left        <= '0;
            right       <= '0;
            pitch       <= '0;
            kept        <= 1'b0;
            tracking    <= 1'b0;
            fallback    <= 1'b0;
            pitch_moved <= 1'b0;
            forced      <= 1'b0;
          end else if (begin_track) begin
            state       <= SCAN;
            word        <= '0;
            code        <= place_left_low;
            busy        <= 1'b1;
            done        <= 1'b0;
            tracking    <= 1'b1;
            moved       <= 1'b0;
            side        <= 1'b0;
            fallback    <= 1'b0;
            pitch_moved <= 1'b0;
            forced      <= 1'b0;
            left_low    <= place_left_low;
            left_high   <= place_left_high;
            right_low   <= place_right_low;
            right_high  <= place_right_high;
          end
        end

        SCAN: begin
          if (word == last_word) begin
            word <= '0;
            if (code != scan_end)
              code <= code + 7'd1;
            else if (tracking && !side) begin
              // a jump of many codes, like the one to the centre; the clear after it absorbs a slip
              side <= 1'b1;
              code <= right_low;
            end else
              state <= FINAL;
          end else begin
            word <= word + 9'd1;
          end
        end

        // the last code is judged here
        FINAL: state <= REPORT;

        REPORT: begin
          if (begin_move) begin
            state      <= SCAN;
            word       <= '0;
            code       <= place_left_low;
            moved      <= 1'b1;
            side       <= 1'b0;
            left_low   <= place_left_low;
            left_high  <= place_left_high;
            right_low  <= place_right_low;
            right_high <= place_right_high;
          end else if (fall_back) begin
            state    <= SCAN;
            word     <= '0;
            code     <= FIRST;
            tracking <= 1'b0;
            moved    <= 1'b0;
            fallback <= 1'b1;
            kept     <= 1'b0;
            left     <= '0;
            right    <= '0;
            pitch    <= '0;
          end else begin
            state       <= IDLE;
            busy        <= 1'b0;
            done        <= 1'b1;
            done_toggle <= !done_toggle;
            tracking    <= 1'b0;
            moved       <= 1'b0;
            if (tracking) begin
              pitch_moved <= moved;
              code        <= centre_of(new_left, new_right);
              left        <= new_left;
              right       <= new_right;
            end else begin
              pitch <= best_pitch;
              if (best_length == '0) begin
                bad  <= 1'b1;
                code <= FIRST;
              end else begin
                kept  <= 1'b1;
                code  <= centre_of(best_left, best_right);
                left  <= best_left;
                right <= best_right;
              end
            end
          end
        end

        default: state <= IDLE;
      endcase
    end
  end

  // A run is closed by the first failing code after it, and one still open after the
  // last code touches the top of the range and is dropped. Twice a run centre's
  // distance from the middle is |left + right - 127|.
  assign run_length   = {1'b0, judged_code} - {1'b0, run_left};
  assign run_sum      = {1'b0, run_left} + {1'b0, judged_code} - 8'd1;
  assign run_distance = (run_sum >= MIDDLE) ? run_sum - MIDDLE : MIDDLE - run_sum;
  assign run_better   = (run_length > best_length)
                        || (run_length == best_length && run_distance < best_distance);

  // For the pitch a run also ends at the last code, and only the starts of runs of at
  // least PITCH_RUN codes count, so a code that flickers at an eye's edge adds no start.
  assign run_ends     = in_run && (!pass || judged_code == LAST);
  assign ended_length = run_length + {7'd0, pass};
  assign start_step   = run_left - last_start;

  always_ff @(posedge clk or negedge rstb) begin
    if (!rstb) begin
      in_run        <= 1'b0;
      run_left      <= FIRST;
      best_left     <= FIRST;
      best_right    <= FIRST;
      best_length   <= '0;
      best_distance <= '1;
      run_started   <= 1'b0;
      last_start    <= FIRST;
      best_pitch    <= '0;
    end else if (begin_full || fall_back) begin
      in_run        <= 1'b0;
      best_length   <= '0;
      best_distance <= '1;
      run_started   <= 1'b0;
      best_pitch    <= '0;
    end else if (judge && !tracking) begin
      if (pass && !in_run) begin
        in_run   <= 1'b1;
        run_left <= judged_code;
      end else if (!pass && in_run) begin
        in_run <= 1'b0;
        if (run_left != FIRST && run_better) begin
          best_left     <= run_left;
          best_right    <= judged_code - 7'd1;
          best_length   <= run_length;
          best_distance <= run_distance;
        end
      end

      // the widest step between two starts is kept, because a split run only adds narrower ones
      if (run_ends && run_left != FIRST && ended_length >= PITCH_RUN) begin
        run_started <= 1'b1;
        last_start  <= run_left;
        if (run_started && start_step > best_pitch)
          best_pitch <= start_step;
      end
    end
  end

  // In the left window the new edge is the last failing-to-passing step, and in
  // the right window the first passing-to-failing step, so both lie on the side
  // of the run and a glitch outside it is ignored. The first code of a window
  // has no neighbour to compare with.
  always_ff @(posedge clk or negedge rstb) begin
    if (!rstb) begin
      previous_pass <= 1'b0;
      found_left    <= 1'b0;
      found_right   <= 1'b0;
      new_left      <= FIRST;
      new_right     <= FIRST;
    end else if (begin_track || begin_move) begin
      previous_pass <= 1'b0;
      found_left    <= 1'b0;
      found_right   <= 1'b0;
    end else if (judge && tracking) begin
      previous_pass <= pass;
      if (!judged_first && !judged_side && pass && !previous_pass) begin
        found_left <= 1'b1;
        new_left   <= judged_code;
      end
      if (!judged_first && judged_side && !pass && previous_pass && !found_right) begin
        found_right <= 1'b1;
        new_right   <= judged_code - 7'd1;
      end
    end
  end

  // per-code result
  always_ff @(posedge clk or negedge rstb) begin
    if (!rstb) begin
      result_valid  <= 1'b0;
      result_code   <= FIRST;
      result_pass   <= 1'b0;
      result_errors <= '0;
    end else begin
      result_valid <= judge;
      if (judge) begin
        result_code   <= judged_code;
        result_pass   <= pass;
        result_errors <= errors;
      end
    end
  end

endmodule
