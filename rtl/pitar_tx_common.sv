// Common block of the TX die: wake sequencer, sideband, lane map and steering in front
// of the 18 lane slices. While the RX die scans every lane gets PRBS7; once the mask has
// come back the lanes that carry a logical lane get the framing sequence and then data,
// and the others idle. Every input port is registered before any logic and every
// output port leaves a flop.
module pitar_tx_common (
  input  logic         clk_word,
  input  logic         rstb,
  input  logic         link_enable,

  // 16 logical words in, lane 0 in the low bits
  input  logic [255:0] data,

  // lane slices, lane i at [i*W +: W]
  output logic [53:0]  pattern,
  output logic [287:0] lane_data,
  output logic         prbs_load,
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

  // reset
  logic       rstb_word;

  pitar_reset_sync word_reset (
    .clk       (clk_word),
    .rstb      (rstb),
    .rstb_sync (rstb_word)
  );

  // input registers
  logic         link_enable_in;
  logic         sideband_in_reg;
  logic [255:0] data_in;

  always_ff @(posedge clk_word or negedge rstb_word) begin
    if (!rstb_word) begin
      link_enable_in  <= 1'b0;
      sideband_in_reg <= 1'b1;
      data_in         <= '0;
    end else begin
      link_enable_in  <= link_enable;
      sideband_in_reg <= sideband_in;
      data_in         <= data;
    end
  end

  // sequencer and sideband
  logic        clock_request;
  logic [2:0]  wake_pattern;
  logic        load_request;
  logic [17:0] wake_mask;
  logic        map_error;
  logic [3:0]  wake_state;
  logic [3:0]  wake_cause;
  logic        wake_link_up;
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
    .link_enable     (link_enable_in),
    .clock_enable    (clock_request),
    .pattern         (wake_pattern),
    .prbs_load       (load_request),
    .mask            (wake_mask),
    .map_error       (map_error),
    .send            (send),
    .send_type       (send_type),
    .send_payload    (send_payload),
    .send_busy       (send_busy),
    .message         (message),
    .message_type    (message_type),
    .message_payload (message_payload),
    .state_code      (wake_state),
    .error_cause     (wake_cause),
    .link_up         (wake_link_up)
  );

  // the line leaves the sideband's own output flop
  pitar_sideband sideband (
    .clk              (clk_word),
    .rstb             (rstb_word),
    .send             (send),
    .send_type        (send_type),
    .send_payload     (send_payload),
    .send_busy        (send_busy),
    .line_out         (sideband_out),
    .line_in          (sideband_in_reg),
    .received         (message),
    .received_type    (message_type),
    .received_payload (message_payload),
    .frame_error      (frame_error)
  );

  // lane map and steering
  logic [15:0][4:0] physical_of_logical;
  logic [17:0][4:0] logical_of_physical;
  logic [17:0]      used;
  logic [287:0]     physical_data;
  logic [53:0]      lane_pattern;
  logic             unused_map;

  assign unused_map = ^{physical_of_logical, frame_error};

  pitar_lane_map lane_map (
    .bad                 (wake_mask),
    .physical_of_logical (physical_of_logical),
    .logical_of_physical (logical_of_physical),
    .used                (used),
    .error               (map_error)
  );

  pitar_lane_steer_tx #(.WIDTH(16)) steer (
    .logical_of_physical (logical_of_physical),
    .logical             (data_in),
    .physical            (physical_data)
  );

  always_comb begin
    for (int lane = 0; lane < 18; lane++)
      lane_pattern[lane*3 +: 3] = (wake_pattern == PATTERN_PRBS) ? PATTERN_PRBS
                                : (used[lane] ? wake_pattern : PATTERN_IDLE);
  end

  // output registers, so the clock lane's enable never sees a decode glitch either
  always_ff @(posedge clk_word or negedge rstb_word) begin
    if (!rstb_word) begin
      pattern      <= '0;
      lane_data    <= '0;
      prbs_load    <= 1'b0;
      clock_enable <= 1'b0;
      state        <= '0;
      error_cause  <= '0;
      link_up      <= 1'b0;
      mask         <= '0;
    end else begin
      pattern      <= lane_pattern;
      lane_data    <= physical_data;
      prbs_load    <= load_request;
      clock_enable <= clock_request;
      state        <= wake_state;
      error_cause  <= wake_cause;
      link_up      <= wake_link_up;
      mask         <= wake_mask;
    end
  end

endmodule
