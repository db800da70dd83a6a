// Both dies' logic with the forwarded clock's digital side: div8 and the lanes' shared byte clock
`timescale 1ns / 1ps

module bench_module #(
  // the RX die's word clock has the TX's frequency and a phase of its own
  parameter real RX_WORD_PHASE_NS = 2.7
) (
  output logic         tx_clk_byte,
  output logic         rx_clk_word,
  input  logic         tx_rstb,
  input  logic         rx_rstb,
  input  logic         tx_link_enable,
  input  logic         rx_link_enable,
  // the package carries the forwarded clock while the TX drives it
  input  logic         clock_works,

  input  logic [255:0] tx_data,
  input  logic [143:0] rx_byte_in,

  output logic         tx_clk_word,
  output logic         clkw,
  output logic         clkw_running,
  output logic         div8,
  output logic [143:0] tx_byte_out,
  output logic         tx_clock_enable,
  output logic [3:0]   tx_state,
  output logic [3:0]   tx_error_cause,
  output logic         tx_link_up,
  output logic [17:0]  tx_mask,

  // lane i's delay line selects at [i*4 +: 4] and [i*7 +: 7]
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

  input  logic [7:0]   address,
  input  logic         write,
  input  logic [31:0]  write_data,
  input  logic         read,
  output logic [31:0]  read_data,
  output logic         read_valid,

  output logic         sideband_tx_to_rx,
  output logic         sideband_rx_to_tx
);

  logic forwarded;
  logic byte_clock;
  logic gate;

  // local clocks of the two dies
  initial begin
    tx_clk_byte = 1'b0;
    forever #2 tx_clk_byte = ~tx_clk_byte;
  end

  initial begin
    rx_clk_word = 1'b0;
    #(RX_WORD_PHASE_NS);
    forever #4 rx_clk_word = ~rx_clk_word;
  end

  // the TX divider gives the word clock with every rising edge on a byte clock edge
  initial tx_clk_word = 1'b0;
  always @(posedge tx_clk_byte)
    tx_clk_word <= ~tx_clk_word;

  assign forwarded = tx_clock_enable && clock_works;

  // The detector's /8 runs at the word rate while the pad sees a clock and its
  // divider is out of reset.
  initial div8 = 1'b0;
  always @(posedge tx_clk_byte)
    div8 <= (forwarded && detect_rstb) ? ~div8 : 1'b0;

  // The lanes' byte clock is the forwarded clock's /4 after clk_rx and the lane
  // dividers, late on the TX byte clock by the flight and clock path. It is gated
  // while low, so it starts and stops without a runt pulse.
  assign #1.3 byte_clock = tx_clk_byte;

  initial gate = 1'b0;
  always @(byte_clock or forwarded or en or lane_rstb)
    if (!byte_clock)
      gate <= forwarded && en && lane_rstb;

  assign clkw         = byte_clock && gate;
  assign clkw_running = gate;

  pitar_top top (
    .tx_clk_word       (tx_clk_word),
    .tx_clk_byte       (tx_clk_byte),
    .tx_rstb           (tx_rstb),
    .tx_link_enable    (tx_link_enable),
    .tx_data           (tx_data),
    .tx_byte_out       (tx_byte_out),
    .tx_clock_enable   (tx_clock_enable),
    .tx_state          (tx_state),
    .tx_error_cause    (tx_error_cause),
    .tx_link_up        (tx_link_up),
    .tx_mask           (tx_mask),
    .rx_clk_word       (rx_clk_word),
    .rx_rstb           (rx_rstb),
    .rx_link_enable    (rx_link_enable),
    .div8              (div8),
    .clkw              ({18{clkw}}),
    .rx_byte_in        (rx_byte_in),
    .sel               (sel),
    .fine              (fine),
    .en                (en),
    .lane_rstb         (lane_rstb),
    .detect_rstb       (detect_rstb),
    .rx_words          (rx_words),
    .rx_words_valid    (rx_words_valid),
    .rx_state          (rx_state),
    .rx_error_cause    (rx_error_cause),
    .rx_link_up        (rx_link_up),
    .address           (address),
    .write             (write),
    .write_data        (write_data),
    .read              (read),
    .read_data         (read_data),
    .read_valid        (read_valid),
    .sideband_tx_to_rx (sideband_tx_to_rx),
    .sideband_rx_to_tx (sideband_rx_to_tx)
  );

endmodule
