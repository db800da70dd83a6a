// Both dies' logic connected back to back through the sideband wires, for the training
// flow, the logic bench and the module-level flow. The forwarded clock and the lanes'
// analog path stay outside: the TX bytes and the delay lines' selects leave here, and
// the RX bytes, byte clocks and div8 come back in. Lane i's delay line takes
// sel[i*4 +: 4] and fine[i*7 +: 7].
module pitar_top (
  // TX die
  input  logic         tx_clk_word,
  input  logic         tx_clk_byte,
  input  logic         tx_rstb,
  input  logic         tx_link_enable,
  input  logic [255:0] tx_data,
  output logic [143:0] tx_byte_out,
  output logic         tx_clock_enable,
  output logic [3:0]   tx_state,
  output logic [3:0]   tx_error_cause,
  output logic         tx_link_up,
  output logic [17:0]  tx_mask,

  // RX die
  input  logic         rx_clk_word,
  input  logic         rx_rstb,
  input  logic         rx_link_enable,
  input  logic         div8,
  input  logic [17:0]  clkw,
  input  logic [143:0] rx_byte_in,
  output logic [71:0]  sel,
  output logic [125:0] fine,
  output logic         en,
  output logic         lane_rstb,
  output logic         detect_rstb,
  output logic [255:0] rx_words,
  output logic         rx_words_valid,
  output logic [3:0]   rx_state,
  output logic [3:0]   rx_error_cause,
  output logic         rx_link_up,

  // RX register bus
  input  logic [7:0]   address,
  input  logic         write,
  input  logic [31:0]  write_data,
  input  logic         read,
  output logic [31:0]  read_data,
  output logic         read_valid,

  // sideband wires between the dies
  output logic         sideband_tx_to_rx,
  output logic         sideband_rx_to_tx
);

  pitar_tx tx (
    .clk_word     (tx_clk_word),
    .clk_byte     (tx_clk_byte),
    .rstb         (tx_rstb),
    .link_enable  (tx_link_enable),
    .data         (tx_data),
    .byte_out     (tx_byte_out),
    .clock_enable (tx_clock_enable),
    .sideband_out (sideband_tx_to_rx),
    .sideband_in  (sideband_rx_to_tx),
    .state        (tx_state),
    .error_cause  (tx_error_cause),
    .link_up      (tx_link_up),
    .mask         (tx_mask)
  );

  pitar_rx rx (
    .clk_word     (rx_clk_word),
    .rstb         (rx_rstb),
    .link_enable  (rx_link_enable),
    .div8         (div8),
    .clkw         (clkw),
    .byte_in      (rx_byte_in),
    .sel          (sel),
    .fine         (fine),
    .en           (en),
    .lane_rstb    (lane_rstb),
    .detect_rstb  (detect_rstb),
    .sideband_out (sideband_rx_to_tx),
    .sideband_in  (sideband_tx_to_rx),
    .words_out    (rx_words),
    .words_valid  (rx_words_valid),
    .state        (rx_state),
    .error_cause  (rx_error_cause),
    .link_up      (rx_link_up),
    .address      (address),
    .write        (write),
    .write_data   (write_data),
    .read         (read),
    .read_data    (read_data),
    .read_valid   (read_valid)
  );

endmodule
