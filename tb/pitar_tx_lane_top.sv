// One TX lane, or the TX slice around it, with its word clock divided from the byte clock as the TX divider does
`timescale 1ns / 1ps

module pitar_tx_lane_top #(
  parameter bit SLICE = 1'b0
) (
  input  logic        clk_byte,
  input  logic        rstb,
  input  logic [2:0]  pattern,
  input  logic [15:0] data,
  input  logic        prbs_load,
  input  logic [6:0]  prbs_seed,
  output logic        clk_word,
  output logic [7:0]  byte_out
);

  initial clk_word = 1'b0;

  always @(posedge clk_byte)
    clk_word <= !clk_word;

  if (SLICE) begin : hardened
    pitar_tx_slice slice (
      .clk_word  (clk_word),
      .clk_byte  (clk_byte),
      .rstb      (rstb),
      .pattern   (pattern),
      .data      (data),
      .prbs_load (prbs_load),
      .prbs_seed (prbs_seed),
      .byte_out  (byte_out)
    );
  end else begin : bare
    pitar_tx_lane lane (
      .clk_word  (clk_word),
      .clk_byte  (clk_byte),
      .rstb      (rstb),
      .byte_rstb (rstb),
      .pattern   (pattern),
      .data      (data),
      .prbs_load (prbs_load),
      .prbs_seed (prbs_seed),
      .byte_out  (byte_out)
    );
  end

endmodule
