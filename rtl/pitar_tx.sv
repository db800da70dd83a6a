// Logic of the TX die: 18 lanes of pattern source and gearbox behind the lane map, the
// forwarded clock's enable, the sideband and the TX wake sequencer. While the RX die
// scans, every lane sends PRBS7; once the bad-lane mask has come back, the lanes that
// carry a logical lane send the framing sequence and then data, and the others idle.
module pitar_tx (
  input  logic         clk_word,
  input  logic         clk_byte,
  input  logic         rstb,
  input  logic         link_enable,

  // 16 logical words in, 18 physical bytes out, lane 0 in the low bits
  input  logic [255:0] data,
  output logic [143:0] byte_out,
  output logic         clock_enable,

  output logic         sideband_out,
  input  logic         sideband_in,

  output logic [3:0]   state,
  output logic [3:0]   error_cause,
  output logic         link_up,
  output logic [17:0]  mask
);

  localparam logic [2:0] PATTERN_IDLE = 3'd0;
  localparam logic [2:0] PATTERN_PRBS = 3'd1;

  // reset, asserted at once and released on clk_word
  logic [1:0] reset_sync;
  logic       rstb_word;

  always_ff @(posedge clk_word or negedge rstb) begin
    if (!rstb)
      reset_sync <= '0;
    else
      reset_sync <= {reset_sync[0], 1'b1};
  end

  assign rstb_word = reset_sync[1];

  // sequencer and sideband
  logic        clock_request;
  logic [2:0]  pattern;
  logic        prbs_load;
  logic        map_error;
  logic        send;
  logic [2:0]  send_type;
  logic [17:0] send_payload;
  logic        send_busy;
  logic        message;
  logic [2:0]  message_type;
  logic [17:0] message_payload;
  logic        frame_error;

  pitar_wake_tx wake (
    .clk             (clk_word),
    .rstb            (rstb_word),
    .link_enable     (link_enable),
    .clock_enable    (clock_request),
    .pattern         (pattern),
    .prbs_load       (prbs_load),
    .mask            (mask),
    .map_error       (map_error),
    .send            (send),
    .send_type       (send_type),
    .send_payload    (send_payload),
    .send_busy       (send_busy),
    .message         (message),
    .message_type    (message_type),
    .message_payload (message_payload),
    .state_code      (state),
    .error_cause     (error_cause),
    .link_up         (link_up)
  );

  pitar_sideband sideband (
    .clk              (clk_word),
    .rstb             (rstb_word),
    .send             (send),
    .send_type        (send_type),
    .send_payload     (send_payload),
    .send_busy        (send_busy),
    .line_out         (sideband_out),
    .line_in          (sideband_in),
    .received         (message),
    .received_type    (message_type),
    .received_payload (message_payload),
    .frame_error      (frame_error)
  );

  // the enable leaves a flop, so the clock lane never sees a decode glitch
  always_ff @(posedge clk_word or negedge rstb_word) begin
    if (!rstb_word)
      clock_enable <= 1'b0;
    else
      clock_enable <= clock_request;
  end

  // lane map and steering
  logic [15:0][4:0] physical_of_logical;
  logic [17:0][4:0] logical_of_physical;
  logic [17:0]      used;
  logic [287:0]     physical_data;
  logic             unused_map;

  assign unused_map = ^{physical_of_logical, frame_error};

  pitar_lane_map lane_map (
    .bad                 (mask),
    .physical_of_logical (physical_of_logical),
    .logical_of_physical (logical_of_physical),
    .used                (used),
    .error               (map_error)
  );

  pitar_lane_steer_tx #(.WIDTH(16)) steer (
    .logical_of_physical (logical_of_physical),
    .logical             (data),
    .physical            (physical_data)
  );

  // lanes, each with its own PRBS7 seed so that neighbours differ
  for (genvar lane = 0; lane < 18; lane++) begin : lanes
    logic [2:0] lane_pattern;

    assign lane_pattern = (pattern == PATTERN_PRBS) ? PATTERN_PRBS
                        : (used[lane] ? pattern : PATTERN_IDLE);

    pitar_tx_lane tx_lane (
      .clk_word  (clk_word),
      .clk_byte  (clk_byte),
      .rstb      (rstb_word),
      .pattern   (lane_pattern),
      .data      (physical_data[lane*16 +: 16]),
      .prbs_load (prbs_load),
      .prbs_seed (7'(7 * lane + 1)),
      .byte_out  (byte_out[lane*8 +: 8])
    );
  end

endmodule
