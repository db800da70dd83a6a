// Both wake sequencers with their sidebands wired back to back; the lane map's error is counted here
`timescale 1ns / 1ps

module wake_top (
  input  logic        clk_tx,
  input  logic        clk_rx,
  input  logic        rstb,
  input  logic        link_enable_tx,
  input  logic        link_enable_rx,
  input  logic        div8,

  input  logic [17:0] scan_busy,
  input  logic [17:0] done_toggle,
  input  logic [17:0] lane_bad,
  input  logic [7:0]  settle_words,
  input  logic [7:0]  window_words,
  input  logic [3:0]  track_width,
  input  logic        force_mask_enable,
  input  logic [17:0] force_mask,
  input  logic        align_done,
  input  logic        align_error,

  // TX die
  output logic        clock_enable_tx,
  output logic [2:0]  pattern,
  output logic        prbs_load,
  output logic [17:0] mask_tx,
  output logic [3:0]  state_tx,
  output logic [3:0]  cause_tx,
  output logic        link_up_tx,

  // RX die
  output logic        detect_rstb,
  output logic        clock_enable_rx,
  output logic        lane_rstb,
  output logic [7:0]  clock_count,
  output logic [17:0] scan_start,
  output logic [17:0] scan_retrain,
  output logic [17:0] lane_finished,
  output logic [17:0] mask_rx,
  output logic        align_start,
  output logic [3:0]  state_rx,
  output logic [3:0]  cause_rx,
  output logic        link_up_rx,
  output logic        retraining,

  output logic        line_tx_to_rx,
  output logic        line_rx_to_tx,
  output logic        frame_error_tx,
  output logic        frame_error_rx
);

  logic        send_tx;
  logic [2:0]  send_type_tx;
  logic [17:0] send_payload_tx;
  logic        send_busy_tx;
  logic        message_tx;
  logic [2:0]  message_type_tx;
  logic [17:0] message_payload_tx;

  logic        send_rx;
  logic [2:0]  send_type_rx;
  logic [17:0] send_payload_rx;
  logic        send_busy_rx;
  logic        message_rx;
  logic [2:0]  message_type_rx;
  logic [17:0] message_payload_rx;

  pitar_wake_tx wake_tx (
    .clk             (clk_tx),
    .rstb            (rstb),
    .link_enable     (link_enable_tx),
    .clock_enable    (clock_enable_tx),
    .pattern         (pattern),
    .prbs_load       (prbs_load),
    .mask            (mask_tx),
    .map_error       ($countones(mask_tx) > 2),
    .send            (send_tx),
    .send_type       (send_type_tx),
    .send_payload    (send_payload_tx),
    .send_busy       (send_busy_tx),
    .message         (message_tx),
    .message_type    (message_type_tx),
    .message_payload (message_payload_tx),
    .state_code      (state_tx),
    .error_cause     (cause_tx),
    .link_up         (link_up_tx)
  );

  pitar_sideband sideband_tx (
    .clk              (clk_tx),
    .rstb             (rstb),
    .send             (send_tx),
    .send_type        (send_type_tx),
    .send_payload     (send_payload_tx),
    .send_busy        (send_busy_tx),
    .line_out         (line_tx_to_rx),
    .line_in          (line_rx_to_tx),
    .received         (message_tx),
    .received_type    (message_type_tx),
    .received_payload (message_payload_tx),
    .frame_error      (frame_error_tx)
  );

  pitar_wake_rx wake_rx (
    .clk               (clk_rx),
    .rstb              (rstb),
    .link_enable       (link_enable_rx),
    .div8              (div8),
    .div8_rstb         (rstb),
    .detect_rstb       (detect_rstb),
    .clock_enable      (clock_enable_rx),
    .lane_rstb         (lane_rstb),
    .clock_count       (clock_count),
    .scan_start        (scan_start),
    .scan_retrain      (scan_retrain),
    .scan_busy         (scan_busy),
    .done_toggle       (done_toggle),
    .lane_bad          (lane_bad),
    .lane_finished     (lane_finished),
    .settle_words      (settle_words),
    .window_words      (window_words),
    .track_width       (track_width),
    .force_mask_enable (force_mask_enable),
    .force_mask        (force_mask),
    .mask              (mask_rx),
    .map_error         ($countones(mask_rx) > 2),
    .align_start       (align_start),
    .align_done        (align_done),
    .align_error       (align_error),
    .send              (send_rx),
    .send_type         (send_type_rx),
    .send_payload      (send_payload_rx),
    .send_busy         (send_busy_rx),
    .message           (message_rx),
    .message_type      (message_type_rx),
    .message_payload   (message_payload_rx),
    .state_code        (state_rx),
    .error_cause       (cause_rx),
    .link_up           (link_up_rx),
    .retraining        (retraining)
  );

  pitar_sideband sideband_rx (
    .clk              (clk_rx),
    .rstb             (rstb),
    .send             (send_rx),
    .send_type        (send_type_rx),
    .send_payload     (send_payload_rx),
    .send_busy        (send_busy_rx),
    .line_out         (line_rx_to_tx),
    .line_in          (line_tx_to_rx),
    .received         (message_rx),
    .received_type    (message_type_rx),
    .received_payload (message_payload_rx),
    .frame_error      (frame_error_rx)
  );

endmodule
