// Reset bench of the two dies' logic with the forwarded clock stopped; prints every output of pitar_top and of its blocks at each sample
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
  logic [3:0]   tx_state;
  logic [3:0]   tx_error_cause;
  logic         tx_link_up;
  logic [17:0]  tx_mask;

  logic [71:0]  sel;
  logic [125:0] fine;
  logic         en;
  logic         lane_rstb;
  logic         detect_rstb;
  logic [255:0] rx_words;
  logic         rx_words_valid;
  logic [3:0]   rx_state;
  logic [3:0]   rx_error_cause;
  logic         rx_link_up;
  logic [31:0]  read_data;
  logic         read_valid;
  logic         sideband_tx_to_rx;
  logic         sideband_rx_to_tx;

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

  pitar_top top (
    .tx_clk_word       (tx_clk_word),
    .tx_clk_byte       (tx_clk_byte),
    .tx_rstb           (rstb),
    .tx_link_enable    (link_enable),
    .tx_data           (data),
    .tx_byte_out       (tx_byte_out),
    .tx_clock_enable   (tx_clock_enable),
    .tx_state          (tx_state),
    .tx_error_cause    (tx_error_cause),
    .tx_link_up        (tx_link_up),
    .tx_mask           (tx_mask),
    .rx_clk_word       (rx_clk_word),
    .rx_rstb           (rstb),
    .rx_link_enable    (link_enable),
    .div8              (div8),
    .clkw              (clkw),
    .rx_byte_in        (byte_in),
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

  // The tops are wires between blocks, so the nets below are the blocks' own outputs:
  // the 18 RX slices' and TX slices' packed by lane, and each common block's.
  task automatic show(input string sample);
    $display("sample %s top.tx_byte_out %b", sample, tx_byte_out);
    $display("sample %s top.tx_clock_enable %b", sample, tx_clock_enable);
    $display("sample %s top.tx_state %b", sample, tx_state);
    $display("sample %s top.tx_error_cause %b", sample, tx_error_cause);
    $display("sample %s top.tx_link_up %b", sample, tx_link_up);
    $display("sample %s top.tx_mask %b", sample, tx_mask);
    $display("sample %s top.sel %b", sample, sel);
    $display("sample %s top.fine %b", sample, fine);
    $display("sample %s top.en %b", sample, en);
    $display("sample %s top.lane_rstb %b", sample, lane_rstb);
    $display("sample %s top.detect_rstb %b", sample, detect_rstb);
    $display("sample %s top.rx_words %b", sample, rx_words);
    $display("sample %s top.rx_words_valid %b", sample, rx_words_valid);
    $display("sample %s top.rx_state %b", sample, rx_state);
    $display("sample %s top.rx_error_cause %b", sample, rx_error_cause);
    $display("sample %s top.rx_link_up %b", sample, rx_link_up);
    $display("sample %s top.read_data %b", sample, read_data);
    $display("sample %s top.read_valid %b", sample, read_valid);
    $display("sample %s top.sideband_tx_to_rx %b", sample, sideband_tx_to_rx);
    $display("sample %s top.sideband_rx_to_tx %b", sample, sideband_rx_to_tx);

    $display("sample %s rx_slices.sel %b", sample, top.rx.sel);
    $display("sample %s rx_slices.fine %b", sample, top.rx.fine);
    $display("sample %s rx_slices.done_toggle %b", sample, top.rx.done_toggle);
    $display("sample %s rx_slices.busy %b", sample, top.rx.busy);
    $display("sample %s rx_slices.bad %b", sample, top.rx.bad);
    $display("sample %s rx_slices.chain_out %b", sample, top.rx.chain[18:1]);
    $display("sample %s rx_slices.locked %b", sample, top.rx.locked);
    $display("sample %s rx_slices.locked_epoch %b", sample, top.rx.locked_epoch);
    $display("sample %s rx_slices.arrival %b", sample, top.rx.arrival);
    $display("sample %s rx_slices.delay_echo %b", sample, top.rx.delay_echo);
    $display("sample %s rx_slices.word %b", sample, top.rx.lane_words);
    $display("sample %s rx_slices.word_valid %b", sample, top.rx.lane_valid);
    $display("sample %s rx_slices.marker %b", sample, top.rx.lane_marker);

    $display("sample %s rx_common.en %b", sample, top.rx.common.en);
    $display("sample %s rx_common.lane_rstb %b", sample, top.rx.common.lane_rstb);
    $display("sample %s rx_common.detect_rstb %b", sample, top.rx.common.detect_rstb);
    $display("sample %s rx_common.sideband_out %b", sample, top.rx.common.sideband_out);
    $display("sample %s rx_common.scan_start %b", sample, top.rx.common.scan_start);
    $display("sample %s rx_common.scan_retrain %b", sample, top.rx.common.scan_retrain);
    $display("sample %s rx_common.settle_words %b", sample, top.rx.common.settle_words);
    $display("sample %s rx_common.window_words %b", sample, top.rx.common.window_words);
    $display("sample %s rx_common.track_width %b", sample, top.rx.common.track_width);
    $display("sample %s rx_common.chain_out %b", sample, top.rx.common.chain_out);
    $display("sample %s rx_common.align_epoch %b", sample, top.rx.common.align_epoch);
    $display("sample %s rx_common.word_delay %b", sample, top.rx.common.word_delay);
    $display("sample %s rx_common.words_out %b", sample, top.rx.common.words_out);
    $display("sample %s rx_common.words_valid %b", sample, top.rx.common.words_valid);
    $display("sample %s rx_common.state %b", sample, top.rx.common.state);
    $display("sample %s rx_common.error_cause %b", sample, top.rx.common.error_cause);
    $display("sample %s rx_common.link_up %b", sample, top.rx.common.link_up);
    $display("sample %s rx_common.read_data %b", sample, top.rx.common.read_data);
    $display("sample %s rx_common.read_valid %b", sample, top.rx.common.read_valid);

    $display("sample %s tx_slices.byte_out %b", sample, top.tx.byte_out);

    $display("sample %s tx_common.pattern %b", sample, top.tx.common.pattern);
    $display("sample %s tx_common.lane_data %b", sample, top.tx.common.lane_data);
    $display("sample %s tx_common.prbs_load %b", sample, top.tx.common.prbs_load);
    $display("sample %s tx_common.clock_enable %b", sample, top.tx.common.clock_enable);
    $display("sample %s tx_common.sideband_out %b", sample, top.tx.common.sideband_out);
    $display("sample %s tx_common.state %b", sample, top.tx.common.state);
    $display("sample %s tx_common.error_cause %b", sample, top.tx.common.error_cause);
    $display("sample %s tx_common.link_up %b", sample, top.tx.common.link_up);
    $display("sample %s tx_common.mask %b", sample, top.tx.common.mask);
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

    // a wake with no forwarded clock runs into its time-out; the register bus is
    // registered at the common block's ports, so the read is awaited
    link_enable = 1'b1;
    repeat (1500) @(negedge rx_clk_word);
    read = 1'b1;
    @(negedge rx_clk_word);
    read = 1'b0;
    repeat (4) begin
      if (!read_valid)
        @(negedge rx_clk_word);
    end
    $display("status: tx state %0d cause %0d, rx state %0d cause %0d, status register %h, valid %b",
             tx_state, tx_error_cause, rx_state, rx_error_cause, read_data, read_valid);
    show("timed_out");

    // asserted again while the clocks run
    #1.7 rstb = 1'b0;
    #1 show("reasserted");
    $display("reset bench done");
    $finish;
  end

endmodule
