// Reset bench of the two dies' logic with the forwarded clock stopped; prints every output at each sample
`timescale 1ns / 1ps

module reset_bench;

  logic         tx_clk_word = 1'b0;
  logic         tx_clk_byte = 1'b0;
  logic         rx_clk_word = 1'b0;
  logic         rstb;
  logic         link_enable = 1'b0;
  logic [7:0]   address     = 8'h00;
  logic         write       = 1'b0;
  logic [31:0]  write_data  = '0;
  logic         read        = 1'b0;

  // forwarded clock stopped, and the deserialisers' bytes unknown
  logic         div8        = 1'b0;
  logic [17:0]  clkw        = '0;
  logic [143:0] byte_in     = 'x;
  logic [255:0] data        = '0;

  logic [143:0] tx_byte_out;
  logic         tx_clock_enable;
  logic         tx_sideband_out;
  logic [3:0]   tx_state;
  logic [3:0]   tx_error_cause;
  logic         tx_link_up;
  logic [17:0]  tx_mask;

  logic [125:0] rx_code;
  logic         rx_en;
  logic         rx_lane_rstb;
  logic         rx_detect_rstb;
  logic         rx_sideband_out;
  logic [255:0] rx_words_out;
  logic         rx_words_valid;
  logic [3:0]   rx_state;
  logic [3:0]   rx_error_cause;
  logic         rx_link_up;
  logic [31:0]  rx_read_data;
  logic         rx_read_valid;

  // local word clocks only, the RX die's at an arbitrary phase
  initial begin
    #1;
    forever #2 tx_clk_byte = ~tx_clk_byte;
  end

  always @(posedge tx_clk_byte)
    tx_clk_word <= ~tx_clk_word;

  initial begin
    #3.3;
    forever #4 rx_clk_word = ~rx_clk_word;
  end

  pitar_tx tx (
    .clk_word     (tx_clk_word),
    .clk_byte     (tx_clk_byte),
    .rstb         (rstb),
    .link_enable  (link_enable),
    .data         (data),
    .byte_out     (tx_byte_out),
    .clock_enable (tx_clock_enable),
    .sideband_out (tx_sideband_out),
    .sideband_in  (rx_sideband_out),
    .state        (tx_state),
    .error_cause  (tx_error_cause),
    .link_up      (tx_link_up),
    .mask         (tx_mask)
  );

  pitar_rx rx (
    .clk_word     (rx_clk_word),
    .rstb         (rstb),
    .link_enable  (link_enable),
    .div8         (div8),
    .clkw         (clkw),
    .byte_in      (byte_in),
    .code         (rx_code),
    .en           (rx_en),
    .lane_rstb    (rx_lane_rstb),
    .detect_rstb  (rx_detect_rstb),
    .sideband_out (rx_sideband_out),
    .sideband_in  (tx_sideband_out),
    .words_out    (rx_words_out),
    .words_valid  (rx_words_valid),
    .state        (rx_state),
    .error_cause  (rx_error_cause),
    .link_up      (rx_link_up),
    .address      (address),
    .write        (write),
    .write_data   (write_data),
    .read         (read),
    .read_data    (rx_read_data),
    .read_valid   (rx_read_valid)
  );

  task automatic show(input string sample);
    $display("sample %s tx.byte_out %b", sample, tx_byte_out);
    $display("sample %s tx.clock_enable %b", sample, tx_clock_enable);
    $display("sample %s tx.sideband_out %b", sample, tx_sideband_out);
    $display("sample %s tx.state %b", sample, tx_state);
    $display("sample %s tx.error_cause %b", sample, tx_error_cause);
    $display("sample %s tx.link_up %b", sample, tx_link_up);
    $display("sample %s tx.mask %b", sample, tx_mask);
    $display("sample %s rx.code %b", sample, rx_code);
    $display("sample %s rx.en %b", sample, rx_en);
    $display("sample %s rx.lane_rstb %b", sample, rx_lane_rstb);
    $display("sample %s rx.detect_rstb %b", sample, rx_detect_rstb);
    $display("sample %s rx.sideband_out %b", sample, rx_sideband_out);
    $display("sample %s rx.words_out %b", sample, rx_words_out);
    $display("sample %s rx.words_valid %b", sample, rx_words_valid);
    $display("sample %s rx.state %b", sample, rx_state);
    $display("sample %s rx.error_cause %b", sample, rx_error_cause);
    $display("sample %s rx.link_up %b", sample, rx_link_up);
    $display("sample %s rx.read_data %b", sample, rx_read_data);
    $display("sample %s rx.read_valid %b", sample, rx_read_valid);
  endtask

  initial begin
    // asserted before any clock edge, then held with the local clocks running
    rstb = 1'b1;
    #0.2 rstb = 1'b0;
    #0.3 show("asserted");
    #100 show("held");

    // released, idle
    rstb = 1'b1;
    repeat (200) @(negedge rx_clk_word);
    show("released");

    // a wake with no forwarded clock runs into its time-out
    link_enable = 1'b1;
    repeat (1500) @(negedge rx_clk_word);
    read = 1'b1;
    @(negedge rx_clk_word);
    read = 1'b0;
    @(negedge rx_clk_word);
    $display("status: tx state %0d cause %0d, rx state %0d cause %0d, status register %h",
             tx_state, tx_error_cause, rx_state, rx_error_cause, rx_read_data);
    show("timed_out");

    // asserted again while the clocks run
    #1.7 rstb = 1'b0;
    #1 show("reasserted");
    $display("reset bench done");
    $finish;
  end

endmodule
