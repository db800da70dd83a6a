// Slow serial link between the dies, one wire each way. A frame is a start bit (0),
// a 3-bit message type, an 18-bit payload, an even parity bit and a stop bit (1), sent
// bit 0 first with every bit held for OVERSAMPLE word clocks, and the line idles high.
// The receiver runs on its own die's word clock, of the same frequency and unknown phase:
// it synchronises the line, times every bit from the falling edge of the start bit and
// takes the majority of the three samples in the middle of each bit. A frame with bad
// parity or a low stop bit is dropped and flagged.
module pitar_sideband #(
  parameter int OVERSAMPLE = 8
) (
  input  logic        clk,
  input  logic        rstb,

  // transmit, a send while busy is ignored
  input  logic        send,
  input  logic [2:0]  send_type,
  input  logic [17:0] send_payload,
  output logic        send_busy,
  output logic        line_out,

  // receive, one-cycle pulses
  input  logic        line_in,
  output logic        received,
  output logic [2:0]  received_type,
  output logic [17:0] received_payload,
  output logic        frame_error
);

  localparam int FRAME_BITS  = 24;
  localparam int COUNT_WIDTH = $clog2(OVERSAMPLE);
  localparam int BIT_WIDTH   = $clog2(FRAME_BITS);

  localparam logic [COUNT_WIDTH-1:0] LAST_SAMPLE = COUNT_WIDTH'(OVERSAMPLE - 1);
  localparam logic [COUNT_WIDTH-1:0] VOTE_FIRST  = COUNT_WIDTH'(OVERSAMPLE / 2 - 1);
  localparam logic [COUNT_WIDTH-1:0] VOTE_LAST   = COUNT_WIDTH'(OVERSAMPLE / 2 + 1);
  localparam logic [BIT_WIDTH-1:0]   LAST_BIT    = BIT_WIDTH'(FRAME_BITS - 1);

  // transmitter
  logic [FRAME_BITS-2:0]  tx_frame;
  logic [COUNT_WIDTH-1:0] tx_sample;
  logic [BIT_WIDTH-1:0]   tx_bit;

  always_ff @(posedge clk or negedge rstb) begin
    if (!rstb) begin
      send_busy <= 1'b0;
      line_out  <= 1'b1;
      tx_frame  <= '1;
      tx_sample <= '0;
      tx_bit    <= '0;
    end else if (!send_busy) begin
      if (send) begin
        send_busy <= 1'b1;
        line_out  <= 1'b0;
        tx_frame  <= {1'b1, ^{send_payload, send_type}, send_payload, send_type};
        tx_sample <= '0;
        tx_bit    <= '0;
      end
    end else if (tx_sample != LAST_SAMPLE) begin
      tx_sample <= tx_sample + 1'b1;
    end else begin
      tx_sample <= '0;
      if (tx_bit == LAST_BIT) begin
        send_busy <= 1'b0;
        line_out  <= 1'b1;
      end else begin
        tx_bit   <= tx_bit + 1'b1;
        line_out <= tx_frame[0];
        tx_frame <= {1'b1, tx_frame[FRAME_BITS-2:1]};
      end
    end
  end

  // receiver
  logic [1:0]             line_sync;
  logic                   line;
  logic                   receiving;
  logic [COUNT_WIDTH-1:0] rx_sample;
  logic [BIT_WIDTH-1:0]   rx_bit;
  logic [1:0]             votes;
  logic                   bit_value;
  logic [FRAME_BITS-3:0]  rx_frame;

  assign line      = line_sync[1];
  assign bit_value = (votes + {1'b0, line}) >= 2'd2;

  always_ff @(posedge clk or negedge rstb) begin
    if (!rstb)
      line_sync <= 2'b11;
    else
      line_sync <= {line_sync[0], line_in};
  end

  // The first low sample of the start bit counts as sample 0 of that bit.
  always_ff @(posedge clk or negedge rstb) begin
    if (!rstb) begin
      receiving        <= 1'b0;
      rx_sample        <= '0;
      rx_bit           <= '0;
      votes            <= '0;
      rx_frame         <= '0;
      received         <= 1'b0;
      received_type    <= '0;
      received_payload <= '0;
      frame_error      <= 1'b0;
    end else begin
      received    <= 1'b0;
      frame_error <= 1'b0;

      if (!receiving) begin
        if (!line) begin
          receiving <= 1'b1;
          rx_sample <= COUNT_WIDTH'(1);
          rx_bit    <= '0;
          votes     <= '0;
        end
      end else begin
        rx_sample <= (rx_sample == LAST_SAMPLE) ? '0 : rx_sample + 1'b1;
        if (rx_sample == LAST_SAMPLE)
          rx_bit <= rx_bit + 1'b1;

        if (rx_sample >= VOTE_FIRST && rx_sample < VOTE_LAST)
          votes <= votes + {1'b0, line};

        if (rx_sample == VOTE_LAST) begin
          votes <= '0;
          if (rx_bit == '0) begin
            // a start bit that is high again was a glitch
            if (bit_value)
              receiving <= 1'b0;
          end else if (rx_bit == LAST_BIT) begin
            receiving <= 1'b0;
            if (bit_value && !(^rx_frame)) begin
              received         <= 1'b1;
              received_type    <= rx_frame[2:0];
              received_payload <= rx_frame[20:3];
            end else begin
              frame_error <= 1'b1;
            end
          end else begin
            rx_frame <= {bit_value, rx_frame[FRAME_BITS-3:1]};
          end
        end
      end
    end
  end

endmodule
