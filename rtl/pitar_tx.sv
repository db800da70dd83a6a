// Logic of the TX die as wires between its hardened blocks: the common block (wake,
// sideband, lane map and steering) and 18 lane slices, each with its own PRBS7 seed so
// that neighbours differ.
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

  logic [53:0]  pattern;
  logic [287:0] lane_data;
  logic         prbs_load;

  pitar_tx_common common (
    .clk_word     (clk_word),
    .rstb         (rstb),
    .link_enable  (link_enable),
    .data         (data),
    .pattern      (pattern),
    .lane_data    (lane_data),
    .prbs_load    (prbs_load),
    .clock_enable (clock_enable),
    .sideband_out (sideband_out),
    .sideband_in  (sideband_in),
    .state        (state),
    .error_cause  (error_cause),
    .link_up      (link_up),
    .mask         (mask)
  );

  for (genvar lane = 0; lane < 18; lane++) begin : lanes
    pitar_tx_slice slice (
      .clk_word  (clk_word),
      .clk_byte  (clk_byte),
      .rstb      (rstb),
      .pattern   (pattern[lane*3 +: 3]),
      .data      (lane_data[lane*16 +: 16]),
      .prbs_load (prbs_load),
      .prbs_seed (7'(7 * lane + 1)),
      .byte_out  (byte_out[lane*8 +: 8])
    );
  end

endmodule
