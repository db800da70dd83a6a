// One lane's PRBS7 checker and phase scan with the retrain ports brought out
`timescale 1ns / 1ps

module retrain_top (
  input  logic        clk,
  input  logic        rstb,
  input  logic        start,
  input  logic        retrain,
  input  logic [3:0]  track_width,
  input  logic        valid,
  input  logic [15:0] data,
  input  logic        fifo_error,

  output logic [6:0]  code,
  output logic        clear,
  output logic        busy,
  output logic        done,
  output logic        bad,
  output logic        fallback,
  output logic        pitch_moved,
  output logic [6:0]  pitch,
  output logic [6:0]  left,
  output logic [6:0]  right,
  output logic        result_valid,
  output logic [6:0]  result_code,
  output logic        result_pass
);

  logic        window;
  logic [15:0] errors;
  logic [7:0]  checked;

  pitar_prbs7_check prbs_check (
    .clk     (clk),
    .rstb    (rstb),
    .clear   (clear),
    .valid   (valid),
    .enable  (window),
    .data    (data),
    .errors  (errors),
    .checked (checked)
  );

  pitar_phase_scan scan (
    .clk           (clk),
    .rstb          (rstb),
    .start         (start),
    .retrain       (retrain),
    .force_enable  (1'b0),
    .force_code    (7'd0),
    .settle_words  (8'd8),
    .window_words  (8'd16),
    .track_width   (track_width),
    .errors        (errors),
    .checked_words (checked),
    .fifo_error    (fifo_error),
    .code          (code),
    .clear         (clear),
    .window        (window),
    .busy          (busy),
    .done          (done),
    .done_toggle   (),
    .bad           (bad),
    .left          (left),
    .right         (right),
    .pitch         (pitch),
    .fallback      (fallback),
    .pitch_moved   (pitch_moved),
    .forced        (),
    .result_valid  (result_valid),
    .result_code   (result_code),
    .result_pass   (result_pass),
    .result_errors ()
  );

endmodule
