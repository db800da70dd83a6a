// Logic of the RX die, all on the die's own word clock except each lane's FIFO write
// side, which runs on that lane's byte clock from its deserialiser. Every lane has a
// FIFO, a PRBS7 checker and a phase scan that drives its delay line; the lane map and
// word alignment bring the 16 logical lanes out, and the wake sequencer, sideband and
// register block run the link. The forwarded clock only enters as div8, which the
// sequencer counts, and as the lanes' byte clocks.
module pitar_rx #(
  parameter logic [15:0] MARKER = 16'hF0C5,
  // the aligner's own search must outlast the mask's trip to the TX die and back as framing
  parameter int ALIGN_SEARCH_WORDS = 384
) (
  input  logic         clk_word,
  input  logic         rstb,
  input  logic         link_enable,

  // forwarded clock side
  input  logic         div8,
  input  logic [17:0]  clkw,
  input  logic [143:0] byte_in,
  output logic [125:0] code,
  output logic         en,
  output logic         lane_rstb,
  output logic         detect_rstb,

  output logic         sideband_out,
  input  logic         sideband_in,

  // 16 aligned logical words, lane 0 in the low bits
  output logic [255:0] words_out,
  output logic         words_valid,

  output logic [3:0]   state,
  output logic [3:0]   error_cause,
  output logic         link_up,

  // register bus
  input  logic [7:0]   address,
  input  logic         write,
  input  logic [31:0]  write_data,
  input  logic         read,
  output logic [31:0]  read_data,
  output logic         read_valid
);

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

  // registers
  logic [17:0][6:0] lane_code;
  logic [17:0][6:0] lane_left;
  logic [17:0][6:0] lane_right;
  logic [17:0]      lane_bad;
  logic [17:0]      lane_trained;
  logic [17:0]      lane_fallback;
  logic [17:0]      lane_busy;
  logic [17:0]      force_code_enable;
  logic [17:0][6:0] force_code;
  logic             force_mask_enable;
  logic [17:0]      force_mask;
  logic [7:0]       settle_words;
  logic [7:0]       window_words;
  logic [3:0]       track_width;
  logic [17:0]      mask;
  logic [7:0]       clock_count;
  logic             retraining;

  logic [15:0][4:0] physical_of_logical;
  logic [17:0][4:0] logical_of_physical;
  logic [17:0]      used;
  logic             map_error;

  pitar_regs regs (
    .clk               (clk_word),
    .rstb              (rstb_word),
    .address           (address),
    .write             (write),
    .write_data        (write_data),
    .read              (read),
    .read_data         (read_data),
    .read_valid        (read_valid),
    .lane_code         (lane_code),
    .lane_left         (lane_left),
    .lane_right        (lane_right),
    .lane_bad          (lane_bad),
    .lane_trained      (lane_trained),
    .lane_fallback     (lane_fallback),
    .lane_logical      (logical_of_physical),
    .lane_used         (used),
    .mask              (mask),
    .wake_state        (state),
    .error_cause       (error_cause),
    .link_up           (link_up),
    .retraining        (retraining),
    .clock_count       (clock_count),
    .force_code_enable (force_code_enable),
    .force_code        (force_code),
    .force_mask_enable (force_mask_enable),
    .force_mask        (force_mask),
    .settle_words      (settle_words),
    .window_words      (window_words),
    .track_width       (track_width)
  );

  // sequencer and sideband
  logic        clock_request;
  logic        detect_request;
  logic        divider_request;
  logic [17:0] scan_start;
  logic [17:0] scan_retrain;
  logic        align_start;
  logic        align_done;
  logic        align_error;
  logic        send;
  logic [2:0]  send_type;
  logic [17:0] send_payload;
  logic        send_busy;
  logic        message;
  logic [2:0]  message_type;
  logic [17:0] message_payload;
  logic        frame_error;

  pitar_wake_rx wake (
    .clk               (clk_word),
    .rstb              (rstb_word),
    .link_enable       (link_enable),
    .div8              (div8),
    .detect_rstb       (detect_request),
    .clock_enable      (clock_request),
    .lane_rstb         (divider_request),
    .clock_count       (clock_count),
    .scan_start        (scan_start),
    .scan_retrain      (scan_retrain),
    .scan_busy         (lane_busy),
    .lane_bad          (lane_bad),
    .force_mask_enable (force_mask_enable),
    .force_mask        (force_mask),
    .mask              (mask),
    .map_error         (map_error),
    .align_start       (align_start),
    .align_done        (align_done),
    .align_error       (align_error),
    .send              (send),
    .send_type         (send_type),
    .send_payload      (send_payload),
    .send_busy         (send_busy),
    .message           (message),
    .message_type      (message_type),
    .message_payload   (message_payload),
    .state_code        (state),
    .error_cause       (error_cause),
    .link_up           (link_up),
    .retraining        (retraining)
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

  // The analog enables leave flops, so clk_rx and the dividers never see a decode glitch.
  always_ff @(posedge clk_word or negedge rstb_word) begin
    if (!rstb_word) begin
      en          <= 1'b0;
      lane_rstb   <= 1'b0;
      detect_rstb <= 1'b0;
    end else begin
      en          <= clock_request;
      lane_rstb   <= divider_request;
      detect_rstb <= detect_request;
    end
  end

  // lanes
  logic [287:0] fifo_words;
  logic [17:0]  fifo_valid;

  for (genvar lane = 0; lane < 18; lane++) begin : lanes
    logic [1:0]  write_reset;
    logic        clear;
    logic        window;
    logic        overflow;
    logic        underflow;
    logic        done;
    logic [15:0] errors;
    logic [6:0]  scan_code;
    logic        result_valid;
    logic [6:0]  result_code;
    logic        result_pass;
    logic [15:0] result_errors;
    logic        unused_result;

    // the per-code results are for benches that watch a single scan
    assign unused_result = ^{result_valid, result_code, result_pass, result_errors};

    // write side reset, released on the lane's own byte clock
    always_ff @(posedge clkw[lane] or negedge rstb) begin
      if (!rstb)
        write_reset <= '0;
      else
        write_reset <= {write_reset[0], 1'b1};
    end

    pitar_rx_fifo fifo (
      .clk_byte   (clkw[lane]),
      .wrstb      (write_reset[1]),
      .byte_in    (byte_in[lane*8 +: 8]),
      .clk_word   (clk_word),
      .rstb       (rstb_word),
      .clear      (clear),
      .word_out   (fifo_words[lane*16 +: 16]),
      .word_valid (fifo_valid[lane]),
      .overflow   (overflow),
      .underflow  (underflow)
    );

    pitar_prbs7_check prbs_check (
      .clk    (clk_word),
      .rstb   (rstb_word),
      .clear  (clear),
      .valid  (fifo_valid[lane]),
      .enable (window),
      .data   (fifo_words[lane*16 +: 16]),
      .errors (errors)
    );

    pitar_phase_scan scan (
      .clk           (clk_word),
      .rstb          (rstb_word),
      .start         (scan_start[lane]),
      .errors        (errors),
      .fifo_error    (overflow || underflow),
      .retrain       (scan_retrain[lane]),
      .settle_words  (settle_words),
      .window_words  (window_words),
      .track_width   (track_width),
      .code          (scan_code),
      .clear         (clear),
      .window        (window),
      .busy          (lane_busy[lane]),
      .done          (done),
      .bad           (lane_bad[lane]),
      .left          (lane_left[lane]),
      .right         (lane_right[lane]),
      .fallback      (lane_fallback[lane]),
      .result_valid  (result_valid),
      .result_code   (result_code),
      .result_pass   (result_pass),
      .result_errors (result_errors)
    );

    assign lane_trained[lane]   = done && !lane_bad[lane];
    assign lane_code[lane]      = force_code_enable[lane] ? force_code[lane] : scan_code;
    assign code[lane*7 +: 7]    = lane_code[lane];
  end

  // lane map, steering and alignment
  logic [255:0] logical_words;
  logic [15:0]  logical_valid;
  logic [255:0] aligned_words;
  logic         aligned_valid;
  logic         unused_status;

  assign unused_status = ^{frame_error};

  pitar_lane_map lane_map (
    .bad                 (mask),
    .physical_of_logical (physical_of_logical),
    .logical_of_physical (logical_of_physical),
    .used                (used),
    .error               (map_error)
  );

  pitar_lane_steer_rx #(.WIDTH(16)) steer_words (
    .physical_of_logical (physical_of_logical),
    .physical            (fifo_words),
    .logical             (logical_words)
  );

  pitar_lane_steer_rx #(.WIDTH(1)) steer_valid (
    .physical_of_logical (physical_of_logical),
    .physical            (fifo_valid),
    .logical             (logical_valid)
  );

  pitar_word_align #(.LANES(16), .MARKER(MARKER), .TIMEOUT_WORDS(ALIGN_SEARCH_WORDS)) align (
    .clk_word    (clk_word),
    .rstb        (rstb_word),
    .start       (align_start),
    .words_in    (logical_words),
    .valid_in    (logical_valid),
    .words_out   (aligned_words),
    .words_valid (aligned_valid),
    .done        (align_done),
    .error       (align_error)
  );

  // The TX die sends whole framing sequences, so its data begins where a marker
  // would come next. Words count as valid from the first marker slot that holds
  // anything else on any lane.
  logic       all_markers;
  logic       framed;
  logic [1:0] slot;
  logic       data_started;

  assign all_markers = (aligned_words == {16{MARKER}});

  always_ff @(posedge clk_word or negedge rstb_word) begin
    if (!rstb_word) begin
      framed       <= 1'b0;
      slot         <= '0;
      data_started <= 1'b0;
    end else if (!link_up || !aligned_valid) begin
      framed       <= 1'b0;
      slot         <= '0;
      data_started <= 1'b0;
    end else if (!framed) begin
      if (all_markers) begin
        framed <= 1'b1;
        slot   <= 2'd1;
      end
    end else if (!data_started) begin
      slot <= slot + 2'd1;
      if (slot == 2'd0 && !all_markers)
        data_started <= 1'b1;
    end
  end

  assign words_out   = aligned_words;
  assign words_valid = aligned_valid && link_up && (data_started || (framed && slot == 2'd0 && !all_markers));

endmodule
