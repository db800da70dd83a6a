// Common block of the RX die on its own word clock: wake sequencer, sideband, lane map
// and steering, the word aligner's decision and the register block, around the 18 lane
// slices. Every input port is registered before any logic and every output port leaves
// a flop, so the block is timed on its own; the handshakes with the slices use their
// done toggles, alignment epochs, delay echoes and the register chain's returning tokens,
// and never a fixed latency. The
// forwarded clock enters only as div8, whose Gray count has its own reset release.
module pitar_rx_common #(
  // the aligner's own search must outlast the mask's trip to the TX die and back as
  // framing, and end before the slices' arrival count runs out
  parameter int ALIGN_SEARCH_WORDS = 384,
  parameter int ARRIVAL_BITS = 9
) (
  input  logic         clk_word,
  input  logic         rstb,
  input  logic         link_enable,

  // forwarded clock side
  input  logic         div8,
  output logic         en,
  output logic         lane_rstb,
  output logic         detect_rstb,

  output logic         sideband_out,
  input  logic         sideband_in,

  // lane slices, lane i at [i*W +: W]
  output logic [17:0]  scan_start,
  output logic [17:0]  scan_retrain,
  output logic [7:0]   settle_words,
  output logic [7:0]   window_words,
  output logic [3:0]   track_width,
  input  logic [17:0]  done_toggle,
  input  logic [17:0]  busy,
  input  logic [17:0]  bad,
  input  logic [287:0] lane_words,
  input  logic [17:0]  lane_valid,
  input  logic [17:0]  lane_marker,

  // register chain, out to lane 0 and back from lane 17
  output logic [30:0]  chain_out,
  input  logic [30:0]  chain_in,

  // word alignment; one epoch for all slices, lane i's delay at [i*2 +: 2]
  output logic         align_epoch,
  output logic [35:0]  word_delay,
  input  logic [17:0]  locked,
  input  logic [17:0]  locked_epoch,
  input  logic [18*ARRIVAL_BITS-1:0] arrival,
  input  logic [35:0]  delay_echo,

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

  // resets
  logic       rstb_word;
  logic       rstb_div8;

  pitar_reset_sync word_reset (
    .clk       (clk_word),
    .rstb      (rstb),
    .rstb_sync (rstb_word)
  );

  pitar_reset_sync div8_reset (
    .clk       (div8),
    .rstb      (rstb),
    .rstb_sync (rstb_div8)
  );

  // input registers
  logic             link_enable_in;
  logic             sideband_in_reg;
  logic [17:0]      done_toggle_in;
  logic [17:0]      busy_in;
  logic [17:0]      bad_in;
  logic [30:0]      chain_in_reg;
  logic [287:0]     lane_words_in;
  logic [17:0]      lane_valid_in;
  logic [17:0]      lane_marker_in;
  logic [17:0]      locked_in;
  logic [17:0]      locked_epoch_in;
  logic [18*ARRIVAL_BITS-1:0] arrival_in;
  logic [35:0]      delay_echo_in;
  logic [7:0]       address_in;
  logic             write_in;
  logic [31:0]      write_data_in;
  logic             read_in;

  always_ff @(posedge clk_word or negedge rstb_word) begin
    if (!rstb_word) begin
      link_enable_in  <= 1'b0;
      sideband_in_reg <= 1'b1;
      done_toggle_in  <= '0;
      busy_in         <= '0;
      bad_in          <= '0;
      chain_in_reg    <= '0;
      lane_words_in   <= '0;
      lane_valid_in   <= '0;
      lane_marker_in  <= '0;
      locked_in       <= '0;
      locked_epoch_in <= '0;
      arrival_in      <= '0;
      delay_echo_in   <= '0;
      address_in      <= '0;
      write_in        <= 1'b0;
      write_data_in   <= '0;
      read_in         <= 1'b0;
    end else begin
      link_enable_in  <= link_enable;
      sideband_in_reg <= sideband_in;
      done_toggle_in  <= done_toggle;
      busy_in         <= busy;
      bad_in          <= bad;
      chain_in_reg    <= chain_in;
      lane_words_in   <= lane_words;
      lane_valid_in   <= lane_valid;
      lane_marker_in  <= lane_marker;
      locked_in       <= locked;
      locked_epoch_in <= locked_epoch;
      arrival_in      <= arrival;
      delay_echo_in   <= delay_echo;
      address_in      <= address;
      write_in        <= write;
      write_data_in   <= write_data;
      read_in         <= read;
    end
  end

  // registers
  logic             writes_pending;
  logic             force_mask_enable;
  logic [17:0]      force_mask;
  logic [7:0]       settle_value;
  logic [7:0]       window_value;
  logic [3:0]       track_value;
  logic [17:0]      lane_finished;
  logic [17:0]      mask;
  logic [7:0]       clock_count;
  logic             retraining;
  logic [3:0]       wake_state;
  logic [3:0]       wake_cause;
  logic             wake_link_up;

  logic [15:0][4:0] physical_of_logical;
  logic [17:0][4:0] logical_of_physical;
  logic [17:0]      used;
  logic             map_error;
  logic [15:0][4:0] physical_of_logical_next;
  logic [17:0][4:0] logical_of_physical_next;
  logic [17:0]      used_next;

  pitar_regs regs (
    .clk               (clk_word),
    .rstb              (rstb_word),
    .address           (address_in),
    .write             (write_in),
    .write_data        (write_data_in),
    .read              (read_in),
    .read_data         (read_data),
    .read_valid        (read_valid),
    .chain_out         (chain_out),
    .chain_in          (chain_in_reg),
    .writes_pending    (writes_pending),
    .lane_bad          (bad_in),
    .lane_trained      (lane_finished & ~bad_in),
    .lane_logical      (logical_of_physical),
    .lane_used         (used),
    .mask              (mask),
    .wake_state        (wake_state),
    .error_cause       (wake_cause),
    .link_up           (wake_link_up),
    .retraining        (retraining),
    .clock_count       (clock_count),
    .force_mask_enable (force_mask_enable),
    .force_mask        (force_mask),
    .settle_words      (settle_value),
    .window_words      (window_value),
    .track_width       (track_value)
  );

  // A FORCE_CODE write still on the chain counts as a busy lane, so no scan starts
  // before every slice holds its override.
  logic [17:0] scan_busy;

  assign scan_busy = busy_in | {18{writes_pending}};

  // sequencer and sideband
  logic        clock_request;
  logic        detect_request;
  logic        divider_request;
  logic [17:0] start_request;
  logic [17:0] retrain_request;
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
    .link_enable       (link_enable_in),
    .div8              (div8),
    .div8_rstb         (rstb_div8),
    .detect_rstb       (detect_request),
    .clock_enable      (clock_request),
    .lane_rstb         (divider_request),
    .clock_count       (clock_count),
    .scan_start        (start_request),
    .scan_retrain      (retrain_request),
    .scan_busy         (scan_busy),
    .done_toggle       (done_toggle_in),
    .lane_bad          (bad_in),
    .lane_finished     (lane_finished),
    .settle_words      (settle_value),
    .window_words      (window_value),
    .track_width       (track_value),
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
    .state_code        (wake_state),
    .error_cause       (wake_cause),
    .link_up           (wake_link_up),
    .retraining        (retraining)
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

  // Lane map, steering and alignment. The map's outputs leave flops, so no path runs
  // from the mask through the map's chain into the steering or the aligner. Only its
  // error goes straight to the sequencer, which reads it in the cycle after the mask.
  logic [255:0] logical_words;
  logic [15:0]  logical_valid;
  logic [15:0]  logical_marker;
  logic         align_epoch_value;
  logic [35:0]  word_delay_value;
  logic         unused_status;

  assign unused_status = ^{frame_error};

  pitar_lane_map lane_map (
    .bad                 (mask),
    .physical_of_logical (physical_of_logical_next),
    .logical_of_physical (logical_of_physical_next),
    .used                (used_next),
    .error               (map_error)
  );

  always_ff @(posedge clk_word or negedge rstb_word) begin
    if (!rstb_word) begin
      physical_of_logical <= '0;
      logical_of_physical <= '0;
      used                <= '0;
    end else begin
      physical_of_logical <= physical_of_logical_next;
      logical_of_physical <= logical_of_physical_next;
      used                <= used_next;
    end
  end

  pitar_word_align #(
    .LANES         (18),
    .ARRIVAL_BITS  (ARRIVAL_BITS),
    .TIMEOUT_WORDS (ALIGN_SEARCH_WORDS)
  ) align (
    .clk_word     (clk_word),
    .rstb         (rstb_word),
    .start        (align_start),
    .used         (used),
    .epoch        (align_epoch_value),
    .delay        (word_delay_value),
    .locked       (locked_in),
    .locked_epoch (locked_epoch_in),
    .arrival      (arrival_in),
    .marker       (lane_marker_in),
    .valid        (lane_valid_in),
    .delay_echo   (delay_echo_in),
    .done         (align_done),
    .error        (align_error)
  );

  // the slices' words are aligned already, so steering chooses between aligned streams
  pitar_lane_steer_rx #(.WIDTH(16)) steer_words (
    .physical_of_logical (physical_of_logical),
    .physical            (lane_words_in),
    .logical             (logical_words)
  );

  pitar_lane_steer_rx #(.WIDTH(1)) steer_valid (
    .physical_of_logical (physical_of_logical),
    .physical            (lane_valid_in),
    .logical             (logical_valid)
  );

  pitar_lane_steer_rx #(.WIDTH(1)) steer_marker (
    .physical_of_logical (physical_of_logical),
    .physical            (lane_marker_in),
    .logical             (logical_marker)
  );

  // The TX die sends whole framing sequences, so its data begins where a marker
  // would come next. Words count as valid from the first marker slot that holds
  // anything else on any lane.
  logic       aligned_valid;
  logic       all_markers;
  logic       framed;
  logic [1:0] slot;
  logic       data_started;
  logic       data_valid;

  assign aligned_valid = align_done && &logical_valid;
  assign all_markers   = &logical_marker;
  assign data_valid    = aligned_valid && wake_link_up
                      && (data_started || (framed && slot == 2'd0 && !all_markers));

  always_ff @(posedge clk_word or negedge rstb_word) begin
    if (!rstb_word) begin
      framed       <= 1'b0;
      slot         <= '0;
      data_started <= 1'b0;
    end else if (!wake_link_up || !aligned_valid) begin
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

  // output registers; read_data, read_valid and chain_out leave pitar_regs' own registers
  always_ff @(posedge clk_word or negedge rstb_word) begin
    if (!rstb_word) begin
      en           <= 1'b0;
      lane_rstb    <= 1'b0;
      detect_rstb  <= 1'b0;
      scan_start   <= '0;
      scan_retrain <= '0;
      settle_words <= '0;
      window_words <= '0;
      track_width  <= '0;
      align_epoch  <= 1'b0;
      word_delay   <= '0;
      words_out    <= '0;
      words_valid  <= 1'b0;
      state        <= '0;
      error_cause  <= '0;
      link_up      <= 1'b0;
    end else begin
      en           <= clock_request;
      lane_rstb    <= divider_request;
      detect_rstb  <= detect_request;
      scan_start   <= start_request;
      scan_retrain <= retrain_request;
      settle_words <= settle_value;
      window_words <= window_value;
      track_width  <= track_value;
      align_epoch  <= align_epoch_value;
      word_delay   <= word_delay_value;
      words_out    <= logical_words;
      words_valid  <= data_valid;
      state        <= wake_state;
      error_cause  <= wake_cause;
      link_up      <= wake_link_up;
    end
  end

endmodule
