// Phase scan of one lane's delay line. After start it steps the code from FIRST_CODE
// to LAST_CODE, and at each code it clears the lane's FIFO and checker, waits for the
// lane to settle and counts PRBS7 errors over a fixed window. A code passes with no
// error and no FIFO flag. The longest passing run with both edges inside the range sets
// the code at its centre (rounded down), a tie keeps the lower run, and a lane without
// such a run is marked bad.
module pitar_phase_scan #(
  parameter int FIRST_CODE   = 0,
  parameter int LAST_CODE    = 127,
  parameter int SETTLE_WORDS = 8,
  parameter int WINDOW_WORDS = 16,
  parameter int ERROR_WIDTH  = 16
) (
  input  logic                   clk,
  input  logic                   rstb,
  input  logic                   start,
  // checker count since the last clear, counted only while window is high
  input  logic [ERROR_WIDTH-1:0] errors,
  // sticky FIFO overflow or underflow since the last clear
  input  logic                   fifo_error,

  output logic [6:0]             code,
  output logic                   clear,
  output logic                   window,
  output logic                   busy,
  output logic                   done,
  output logic                   bad,
  output logic [6:0]             left,
  output logic [6:0]             right,

  // one cycle per scanned code
  output logic                   result_valid,
  output logic [6:0]             result_code,
  output logic                   result_pass,
  output logic [ERROR_WIDTH-1:0] result_errors
);

  localparam int STEP_WORDS = SETTLE_WORDS + WINDOW_WORDS;
  localparam int WORD_WIDTH = $clog2(STEP_WORDS);

  localparam logic [6:0]            FIRST     = 7'(FIRST_CODE);
  localparam logic [6:0]            LAST      = 7'(LAST_CODE);
  localparam logic [WORD_WIDTH-1:0] LAST_WORD = WORD_WIDTH'(STEP_WORDS - 1);
  localparam logic [WORD_WIDTH-1:0] OPEN_WORD = WORD_WIDTH'(SETTLE_WORDS);

  typedef enum logic [1:0] {
    IDLE,
    SCAN,
    FINAL,
    REPORT
  } state_t;

  state_t                state;
  logic [WORD_WIDTH-1:0] word;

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
  logic [6:0] centre;

  assign busy   = (state != IDLE);
  assign clear  = (state == SCAN) && (word == '0);
  assign window = (state == SCAN) && (word >= OPEN_WORD);

  assign pass       = (errors == '0) && !fifo_error;
  assign run_length = {1'b0, judged_code} - {1'b0, run_left};
  assign centre     = best_left + ((best_right - best_left) >> 1);

  // code stepping
  always_ff @(posedge clk or negedge rstb) begin
    if (!rstb) begin
      state       <= IDLE;
      word        <= '0;
      code        <= FIRST;
      judge       <= 1'b0;
      judged_code <= FIRST;
      done        <= 1'b0;
      bad         <= 1'b0;
      left        <= '0;
      right       <= '0;
    end else begin
      judge       <= (state == SCAN) && (word == LAST_WORD);
      judged_code <= code;

      case (state)
        IDLE: begin
          if (start) begin
            state <= SCAN;
            word  <= '0;
            code  <= FIRST;
            done  <= 1'b0;
            bad   <= 1'b0;
            left  <= '0;
            right <= '0;
          end
        end

        SCAN: begin
          if (word == LAST_WORD) begin
            word <= '0;
            if (code == LAST)
              state <= FINAL;
            else
              code <= code + 7'd1;
          end else begin
            word <= word + 1'b1;
          end
        end

        // the last code is judged here
        FINAL: state <= REPORT;

        REPORT: begin
          state <= IDLE;
          done  <= 1'b1;
          if (best_length == '0) begin
            bad  <= 1'b1;
            code <= FIRST;
          end else begin
            code  <= centre;
            left  <= best_left;
            right <= best_right;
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
    end else if (state == IDLE && start) begin
      in_run      <= 1'b0;
      best_length <= '0;
    end else if (judge) begin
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
