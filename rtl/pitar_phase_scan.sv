// Phase scan of one lane's delay line. After start it steps the code from FIRST_CODE
// to LAST_CODE, and at each code it clears the lane's FIFO and checker, waits for the
// lane to settle and counts PRBS7 errors over a fixed window. The longest passing run
// with both edges inside the range sets the code at its centre (rounded down), a tie
// keeps the lower run, and a lane without such a run is marked bad. A retrain from kept
// edges only rescans a window of track_width codes either side of each edge, finds the
// new edges there and recentres, and falls back to a full scan when an edge is missing.
module pitar_phase_scan #(
  parameter int FIRST_CODE   = 0,
  parameter int LAST_CODE    = 127,
  parameter int SETTLE_WORDS = 8,
  parameter int WINDOW_WORDS = 16,
  parameter int TRACK_WIDTH  = 6,
  parameter int ERROR_WIDTH  = 16
) (
  input  logic                   clk,
  input  logic                   rstb,
  input  logic                   start,
  // checker count since the last clear, counted only while window is high
  input  logic [ERROR_WIDTH-1:0] errors,
  // sticky FIFO overflow or underflow since the last clear
  input  logic                   fifo_error,

  // Retrain and run-time timing. Left open they take the parameters, so a
  // full-scan-only instance needs no change. Both word counts must be at least 1.
  input  logic                   retrain      = 1'b0,
  input  logic [7:0]             settle_words = 8'(SETTLE_WORDS),
  input  logic [7:0]             window_words = 8'(WINDOW_WORDS),
  input  logic [3:0]             track_width  = 4'(TRACK_WIDTH),

  output logic [6:0]             code,
  output logic                   clear,
  output logic                   window,
  output logic                   busy,
  output logic                   done,
  output logic                   bad,
  output logic [6:0]             left,
  output logic [6:0]             right,
  // the last retrain found no edge in a window and scanned the whole range
  output logic                   fallback,

  // one cycle per scanned code
  output logic                   result_valid,
  output logic [6:0]             result_code,
  output logic                   result_pass,
  output logic [ERROR_WIDTH-1:0] result_errors
);

  localparam logic [6:0] FIRST = 7'(FIRST_CODE);
  localparam logic [6:0] LAST  = 7'(LAST_CODE);

  typedef enum logic [1:0] {
    IDLE,
    SCAN,
    FINAL,
    REPORT
  } state_t;

  state_t     state;
  logic [8:0] word;
  logic [8:0] last_word;

  // The checker count is complete one cycle after the last window word. That
  // cycle is also the next code's clear, so the count is judged before it drops.
  logic       judge;
  logic [6:0] judged_code;
  logic       pass;

  // current run and the best closed run
  logic       in_run;
  logic [6:0] run_left;
  logic [7:0] run_length;
  logic [6:0] best_left;
  logic [6:0] best_right;
  logic [7:0] best_length;

  // edge tracking
  logic       kept;
  logic       tracking;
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

  logic       begin_full;
  logic       begin_track;
  logic       fall_back;

  function automatic logic [6:0] centre_of(input logic [6:0] low, input logic [6:0] high);
    logic [6:0] span;
    span = high - low;
    return low + (span >> 1);
  endfunction

  function automatic logic [6:0] clip(input logic signed [8:0] value);
    if (value < $signed({2'b00, FIRST}))
      return FIRST;
    else if (value > $signed({2'b00, LAST}))
      return LAST;
    else
      return value[6:0];
  endfunction

  assign busy   = (state != IDLE);
  assign clear  = (state == SCAN) && (word == '0);
  assign window = (state == SCAN) && (word >= {1'b0, settle_words});

  assign last_word  = {1'b0, settle_words} + {1'b0, window_words} - 9'd1;
  assign pass       = (errors == '0) && !fifo_error;
  assign run_length = {1'b0, judged_code} - {1'b0, run_left};

  assign scan_end = !tracking ? LAST : (side ? right_high : left_high);
  assign track_ok = found_left && found_right && (new_left <= new_right);

  assign begin_track = (state == IDLE) && !start && retrain && kept;
  assign begin_full  = (state == IDLE) && (start || (retrain && !kept));
  assign fall_back   = (state == REPORT) && tracking && !track_ok;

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
      done         <= 1'b0;
      bad          <= 1'b0;
      left         <= '0;
      right        <= '0;
      kept         <= 1'b0;
      tracking     <= 1'b0;
      side         <= 1'b0;
      fallback     <= 1'b0;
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
          if (begin_full) begin
            state    <= SCAN;
            word     <= '0;
            code     <= FIRST;
            done     <= 1'b0;
            bad      <= 1'b0;
            left     <= '0;
            right    <= '0;
            kept     <= 1'b0;
            tracking <= 1'b0;
            fallback <= 1'b0;
          end else if (begin_track) begin
            state      <= SCAN;
            word       <= '0;
            code       <= clip($signed({2'b00, left}) - $signed({5'b0, track_width}));
            done       <= 1'b0;
            tracking   <= 1'b1;
            side       <= 1'b0;
            fallback   <= 1'b0;
            left_low   <= clip($signed({2'b00, left}) - $signed({5'b0, track_width}));
            left_high  <= clip($signed({2'b00, left}) + $signed({5'b0, track_width}));
            right_low  <= clip($signed({2'b00, right}) - $signed({5'b0, track_width}));
            right_high <= clip($signed({2'b00, right}) + $signed({5'b0, track_width}));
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
          if (fall_back) begin
            state    <= SCAN;
            word     <= '0;
            code     <= FIRST;
            tracking <= 1'b0;
            fallback <= 1'b1;
            kept     <= 1'b0;
            left     <= '0;
            right    <= '0;
          end else if (tracking) begin
            state    <= IDLE;
            done     <= 1'b1;
            tracking <= 1'b0;
            code     <= centre_of(new_left, new_right);
            left     <= new_left;
            right    <= new_right;
          end else begin
            state <= IDLE;
            done  <= 1'b1;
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

        default: state <= IDLE;
      endcase
    end
  end

  // Runs are closed by the first failing code after them. A run still open
  // after the last code touches the top of the range and is dropped.
  always_ff @(posedge clk or negedge rstb) begin
    if (!rstb) begin
      in_run      <= 1'b0;
      run_left    <= FIRST;
      best_left   <= FIRST;
      best_right  <= FIRST;
      best_length <= '0;
    end else if (begin_full || fall_back) begin
      in_run      <= 1'b0;
      best_length <= '0;
    end else if (judge && !tracking) begin
      if (pass && !in_run) begin
        in_run   <= 1'b1;
        run_left <= judged_code;
      end else if (!pass && in_run) begin
        in_run <= 1'b0;
        if (run_left != FIRST && run_length > best_length) begin
          best_left   <= run_left;
          best_right  <= judged_code - 7'd1;
          best_length <= run_length;
        end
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
    end else if (begin_track) begin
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
