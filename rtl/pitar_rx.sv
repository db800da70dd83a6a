// Logic of the RX die as wires between its hardened blocks: 18 lane slices (FIFO,
// checker, phase scan, code register and decoder, the lane's word rotation and delay),
// each on the die's word clock and its own lane's byte clock, and the common block
// (wake, sideband, lane map and steering, the aligner's decision, registers) on the word
// clock alone. The forwarded clock enters only as div8 and as the lanes' byte clocks.
module pitar_rx #(
  parameter logic [15:0] MARKER = 16'hF0C5,
  parameter int ALIGN_SEARCH_WORDS = 384
) (
  input  logic         clk_word,
  input  logic         rstb,
  input  logic         link_enable,

  // forwarded clock side; lane i's delay line takes sel[i*4 +: 4] and fine[i*7 +: 7]
  input  logic         div8,
  input  logic [17:0]  clkw,
  input  logic [143:0] byte_in,
  output logic [71:0]  sel,
  output logic [125:0] fine,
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

  // the slices' arrival count must outlast the aligner's search
  localparam int ARRIVAL_BITS = $clog2(ALIGN_SEARCH_WORDS + 2);

  logic [17:0]  scan_start;
  logic [17:0]  scan_retrain;
  logic [7:0]   settle_words;
  logic [7:0]   window_words;
  logic [3:0]   track_width;
  logic [17:0]  done_toggle;
  logic [17:0]  busy;
  logic [17:0]  bad;
  // the register chain runs from the common block through lanes 0 to 17 and back
  logic [18:0][30:0] chain;
  logic [287:0] lane_words;
  logic [17:0]  lane_valid;
  logic [17:0]  lane_marker;
  logic         align_epoch;
  logic [35:0]  word_delay;
  logic [17:0]  locked;
  logic [17:0]  locked_epoch;
  logic [18*ARRIVAL_BITS-1:0] arrival;
  logic [35:0]  delay_echo;

  for (genvar lane = 0; lane < 18; lane++) begin : lanes
    pitar_rx_slice #(.MARKER(MARKER), .ARRIVAL_BITS(ARRIVAL_BITS)) slice (
      .clk_word     (clk_word),
      .rstb         (rstb),
      .clk_byte     (clkw[lane]),
      .byte_in      (byte_in[lane*8 +: 8]),
      .sel          (sel[lane*4 +: 4]),
      .fine         (fine[lane*7 +: 7]),
      .scan_start   (scan_start[lane]),
      .scan_retrain (scan_retrain[lane]),
      .settle_words (settle_words),
      .window_words (window_words),
      .track_width  (track_width),
      .done_toggle  (done_toggle[lane]),
      .busy         (busy[lane]),
      .bad          (bad[lane]),
      .chain_in     (chain[lane]),
      .chain_out    (chain[lane + 1]),
      .align_epoch  (align_epoch),
      .word_delay   (word_delay[lane*2 +: 2]),
      .locked       (locked[lane]),
      .locked_epoch (locked_epoch[lane]),
      .arrival      (arrival[lane*ARRIVAL_BITS +: ARRIVAL_BITS]),
      .delay_echo   (delay_echo[lane*2 +: 2]),
      .word         (lane_words[lane*16 +: 16]),
      .word_valid   (lane_valid[lane]),
      .marker       (lane_marker[lane])
    );
  end

  pitar_rx_common #(
    .ALIGN_SEARCH_WORDS (ALIGN_SEARCH_WORDS),
    .ARRIVAL_BITS       (ARRIVAL_BITS)
  ) common (
    .clk_word     (clk_word),
    .rstb         (rstb),
    .link_enable  (link_enable),
    .div8         (div8),
    .en           (en),
    .lane_rstb    (lane_rstb),
    .detect_rstb  (detect_rstb),
    .sideband_out (sideband_out),
    .sideband_in  (sideband_in),
    .scan_start   (scan_start),
    .scan_retrain (scan_retrain),
    .settle_words (settle_words),
    .window_words (window_words),
    .track_width  (track_width),
    .done_toggle  (done_toggle),
    .busy         (busy),
    .bad          (bad),
    .chain_out    (chain[0]),
    .chain_in     (chain[18]),
    .lane_words   (lane_words),
    .lane_valid   (lane_valid),
    .lane_marker  (lane_marker),
    .align_epoch  (align_epoch),
    .word_delay   (word_delay),
    .locked       (locked),
    .locked_epoch (locked_epoch),
    .arrival      (arrival),
    .delay_echo   (delay_echo),
    .words_out    (words_out),
    .words_valid  (words_valid),
    .state        (state),
    .error_cause  (error_cause),
    .link_up      (link_up),
    .address      (address),
    .write        (write),
    .write_data   (write_data),
    .read         (read),
    .read_data    (read_data),
    .read_valid   (read_valid)
  );

endmodule
