// One TX lane as a hardened block: the lane's pattern select, PRBS7 and 16:8 gearbox
// behind input registers. clk_byte is exactly twice clk_word from the same divider,
// so the two are one clock group; each still gets its own reset release.
module pitar_tx_slice (
  input  logic        clk_word,
  input  logic        clk_byte,
  input  logic        rstb,
  input  logic [2:0]  pattern,
  input  logic [15:0] data,
  input  logic        prbs_load,
  input  logic [6:0]  prbs_seed,
  // leaves the gearbox's byte flop
  output logic [7:0]  byte_out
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
  logic [2:0]  pattern_in;
  logic [15:0] data_in;
  logic        prbs_load_in;
  logic [6:0]  prbs_seed_in;

  always_ff @(posedge clk_word or negedge rstb_word) begin
    if (!rstb_word) begin
      pattern_in   <= '0;
      data_in      <= '0;
      prbs_load_in <= 1'b0;
      prbs_seed_in <= '0;
    end else begin
      pattern_in   <= pattern;
      data_in      <= data;
      prbs_load_in <= prbs_load;
      prbs_seed_in <= prbs_seed;
    end
  end

  pitar_tx_lane lane (
    .clk_word   (clk_word),
    .clk_byte   (clk_byte),
    .rstb       (rstb_word),
    .byte_rstb  (rstb_byte),
    .pattern    (pattern_in),
    .data       (data_in),
    .prbs_load  (prbs_load_in),
    .prbs_seed  (prbs_seed_in),
    .byte_out   (byte_out)
  );

endmodule
