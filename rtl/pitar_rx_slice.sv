// One physical RX lane as a hardened block: the lane's FIFO from its byte clock, the
// PRBS7 checker and phase scan on the die's word clock, the code register that drives
// the delay line's binary coarse selects and thermometer fine bits, and the lane's own
// word rotation and delay, which the common block's aligner sets. Its status and override
// are reached through the register chain that runs from slice to slice. Every input enters
// a flop and every output leaves one, and reset is synchronised into both clocks here, so
// the module top only wires slices to each other and to the common block.
module pitar_rx_slice #(
  parameter logic [15:0] MARKER       = 16'hF0C5,
  parameter int          ARRIVAL_BITS = 9
) (
  input  logic        clk_word,
  input  logic        rstb,

  // forwarded clock side
  input  logic        clk_byte,
  input  logic [7:0]  byte_in,
  output logic [3:0]  sel,
  output logic [6:0]  fine,

  // scan control
  input  logic        scan_start,
  input  logic        scan_retrain,
  input  logic [7:0]  settle_words,
  input  logic [7:0]  window_words,
  input  logic [3:0]  track_width,

  // scan status
  output logic        done_toggle,
  output logic        busy,
  output logic        bad,

  // register chain, from the previous slice or the common block to the next
  input  logic [30:0] chain_in,
  output logic [30:0] chain_out,

  // Word alignment. A change of align_epoch starts the marker search; locked and
  // locked_epoch say that the lane locked in that epoch, and arrival is its marker's
  // word count since it saw the change. word_delay is the whole-word delay in use from
  // the next word on, and delay_echo the delay that the word of the same cycle left under.
  input  logic        align_epoch,
  input  logic [1:0]  word_delay,
  output logic        locked,
  output logic        locked_epoch,
  output logic [ARRIVAL_BITS-1:0] arrival,
  output logic [1:0]  delay_echo,

  // aligned words, earlier byte low; marker flags a word that is the marker
  output logic [15:0] word,
  output logic        word_valid,
  output logic        marker
);

  // resets
  logic       rstb_word;
  logic       rstb_byte;

  pitar_reset_sync word_reset (
    .clk       (clk_word),
    .rstb      (rstb),
    .rstb_sync (rstb_word)
  );

  pitar_reset_sync byte_reset (
    .clk       (clk_byte),
    .rstb      (rstb),
    .rstb_sync (rstb_byte)
  );

  // input registers
  logic [7:0] byte_held;
  logic       start_held;
  logic       retrain_held;
  logic [7:0] settle_held;
  logic [7:0] window_held;
  logic [3:0] track_held;
  logic       epoch_held;
  logic [1:0] delay_held;

  always_ff @(posedge clk_byte or negedge rstb_byte) begin
    if (!rstb_byte)
      byte_held <= '0;
    else
      byte_held <= byte_in;
  end

  always_ff @(posedge clk_word or negedge rstb_word) begin
    if (!rstb_word) begin
      start_held        <= 1'b0;
      retrain_held      <= 1'b0;
      settle_held       <= '0;
      window_held       <= '0;
      track_held        <= '0;
      epoch_held        <= 1'b0;
      delay_held        <= '0;
    end else begin
      start_held        <= scan_start;
      retrain_held      <= scan_retrain;
      settle_held       <= settle_words;
      window_held       <= window_words;
      track_held        <= track_width;
      epoch_held        <= align_epoch;
      delay_held        <= word_delay;
    end
  end

  // register chain
  logic [6:0] code;
  logic [6:0] left;
  logic [6:0] right;
  logic [6:0] pitch;
  logic       fallback;
  logic       pitch_moved;
  logic       forced;
  logic       force_enable;
  logic [6:0] force_code;

  pitar_lane_regs regs (
    .clk          (clk_word),
    .rstb         (rstb_word),
    .chain_in     (chain_in),
    .chain_out    (chain_out),
    .code         (code),
    .left         (left),
    .right        (right),
    .fallback     (fallback),
    .pitch        (pitch),
    .pitch_moved  (pitch_moved),
    .forced       (forced),
    .force_enable (force_enable),
    .force_code   (force_code)
  );

  // FIFO, checker and scan
  logic [15:0] fifo_word;
  logic        fifo_valid;
  logic        clear;
  logic        window;
  logic        overflow;
  logic        underflow;
  logic [15:0] errors;
  logic [7:0]  checked;
  logic [6:0]  scan_code;
  logic        scan_done;
  logic        scan_toggle;
  logic        result_valid;
  logic [6:0]  result_code;
  logic        result_pass;
  logic [15:0] result_errors;
  logic        unused_result;

  // the per-code results are for benches that watch a single scan
  assign unused_result = ^{scan_done, result_valid, result_code, result_pass, result_errors};

  pitar_rx_fifo fifo (
    .clk_byte   (clk_byte),
    .wrstb      (rstb_byte),
    .byte_in    (byte_held),
    .clk_word   (clk_word),
    .rstb       (rstb_word),
    .clear      (clear),
    .word_out   (fifo_word),
    .word_valid (fifo_valid),
    .overflow   (overflow),
    .underflow  (underflow)
  );

  pitar_prbs7_check prbs_check (
    .clk     (clk_word),
    .rstb    (rstb_word),
    .clear   (clear),
    .valid   (fifo_valid),
    .enable  (window),
    .data    (fifo_word),
    .errors  (errors),
    .checked (checked)
  );

  pitar_phase_scan scan (
    .clk           (clk_word),
    .rstb          (rstb_word),
    .start         (start_held),
    .retrain       (retrain_held),
    .force_enable  (force_enable),
    .force_code    (force_code),
    .settle_words  (settle_held),
    .window_words  (window_held),
    .track_width   (track_held),
    .errors        (errors),
    .checked_words (checked),
    .fifo_error    (overflow || underflow),
    .code          (scan_code),
    .clear         (clear),
    .window        (window),
    .busy          (busy),
    .done          (scan_done),
    .done_toggle   (scan_toggle),
    .bad           (bad),
    .left          (left),
    .right         (right),
    .pitch         (pitch),
    .fallback      (fallback),
    .pitch_moved   (pitch_moved),
    .forced        (forced),
    .result_valid  (result_valid),
    .result_code   (result_code),
    .result_pass   (result_pass),
    .result_errors (result_errors)
  );

  // Code register and decoder, so the delay line's pins never see a decode glitch.
  // done_toggle flips on the same edge, so the code is final when the common block sees it.
  always_ff @(posedge clk_word or negedge rstb_word) begin
    if (!rstb_word) begin
      code        <= '0;
      sel         <= '0;
      fine        <= '0;
      done_toggle <= 1'b0;
    end else begin
      code        <= scan_code;
      sel         <= scan_code[6:3];
      done_toggle <= scan_toggle;
      for (int bit_index = 0; bit_index < 7; bit_index++)
        fine[bit_index] <= (scan_code[2:0] > 3'(bit_index));
    end
  end

  // word alignment, straight from the FIFO
  pitar_word_lane #(.MARKER(MARKER), .MAX_SKEW(3), .ARRIVAL_BITS(ARRIVAL_BITS)) align (
    .clk_word     (clk_word),
    .rstb         (rstb_word),
    .epoch        (epoch_held),
    .delay        (delay_held),
    .word_in      (fifo_word),
    .valid_in     (fifo_valid),
    .word_out     (word),
    .valid_out    (word_valid),
    .marker_out   (marker),
    .delay_used   (delay_echo),
    .locked       (locked),
    .locked_epoch (locked_epoch),
    .arrival      (arrival)
  );

endmodule
