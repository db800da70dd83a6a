// Word alignment as the RX die builds it: one pitar_word_lane a lane, as in its slice, and pitar_word_align, as in
// the common block, with the block ports' registers between them both ways
module word_align_top #(
  parameter int LANES         = 16,
  parameter int TIMEOUT_WORDS = 64
) (
  input  logic                clk_word,
  input  logic                rstb,
  input  logic                start,
  input  logic [LANES-1:0]    used,
  input  logic [LANES*16-1:0] words_in,
  input  logic [LANES-1:0]    valid_in,
  output logic [LANES*16-1:0] words_out,
  output logic                words_valid,
  output logic                done,
  output logic                error
);

  localparam int ARRIVAL_BITS = 9;

  // common block side
  logic                          epoch;
  logic [LANES*2-1:0]            delay;
  logic                          epoch_out;
  logic [LANES*2-1:0]            delay_out;
  logic [LANES-1:0]              locked_in;
  logic [LANES-1:0]              locked_epoch_in;
  logic [LANES*ARRIVAL_BITS-1:0] arrival_in;
  logic [LANES*16-1:0]           words_in_common;
  logic [LANES-1:0]              valid_in_common;
  logic [LANES-1:0]              marker_in_common;
  logic [LANES*2-1:0]            delay_echo_in;

  // slice side
  logic                          epoch_held;
  logic [LANES*2-1:0]            delay_held;
  logic [LANES-1:0]              locked;
  logic [LANES-1:0]              locked_epoch;
  logic [LANES*ARRIVAL_BITS-1:0] arrival;
  logic [LANES*16-1:0]           lane_words;
  logic [LANES-1:0]              lane_valid;
  logic [LANES-1:0]              lane_marker;
  logic [LANES*2-1:0]            delay_echo;

  // port registers: the common block's outputs and inputs, and the slices' inputs
  always_ff @(posedge clk_word or negedge rstb) begin
    if (!rstb) begin
      epoch_out       <= 1'b0;
      delay_out       <= '0;
      epoch_held      <= 1'b0;
      delay_held      <= '0;
      locked_in       <= '0;
      locked_epoch_in <= '0;
      arrival_in      <= '0;
      words_in_common <= '0;
      valid_in_common <= '0;
      marker_in_common <= '0;
      delay_echo_in   <= '0;
    end else begin
      epoch_out       <= epoch;
      delay_out       <= delay;
      epoch_held      <= epoch_out;
      delay_held      <= delay_out;
      locked_in       <= locked;
      locked_epoch_in <= locked_epoch;
      arrival_in      <= arrival;
      words_in_common <= lane_words;
      valid_in_common <= lane_valid;
      marker_in_common <= lane_marker;
      delay_echo_in   <= delay_echo;
    end
  end

  for (genvar lane = 0; lane < LANES; lane++) begin : lanes
    pitar_word_lane #(.ARRIVAL_BITS(ARRIVAL_BITS)) align_lane (
      .clk_word     (clk_word),
      .rstb         (rstb),
      .epoch        (epoch_held),
      .delay        (delay_held[lane*2 +: 2]),
      .word_in      (words_in[lane*16 +: 16]),
      .valid_in     (valid_in[lane]),
      .word_out     (lane_words[lane*16 +: 16]),
      .valid_out    (lane_valid[lane]),
      .marker_out   (lane_marker[lane]),
      .delay_used   (delay_echo[lane*2 +: 2]),
      .locked       (locked[lane]),
      .locked_epoch (locked_epoch[lane]),
      .arrival      (arrival[lane*ARRIVAL_BITS +: ARRIVAL_BITS])
    );
  end

  pitar_word_align #(
    .LANES         (LANES),
    .ARRIVAL_BITS  (ARRIVAL_BITS),
    .TIMEOUT_WORDS (TIMEOUT_WORDS)
  ) align (
    .clk_word     (clk_word),
    .rstb         (rstb),
    .start        (start),
    .used         (used),
    .epoch        (epoch),
    .delay        (delay),
    .locked       (locked_in),
    .locked_epoch (locked_epoch_in),
    .arrival      (arrival_in),
    .marker       (marker_in_common),
    .valid        (valid_in_common),
    .delay_echo   (delay_echo_in),
    .done         (done),
    .error        (error)
  );

  // the common block's output register, valid on every used lane once aligned
  always_ff @(posedge clk_word or negedge rstb) begin
    if (!rstb) begin
      words_out   <= '0;
      words_valid <= 1'b0;
    end else begin
      words_out   <= words_in_common;
      words_valid <= done && &(valid_in_common | ~used);
    end
  end

endmodule
