// One TX lane's word source and 16:8 gearbox. On clk_word it picks the lane's word from
// the pattern code (idle, PRBS7, framing sequence, clock pattern or core data), and on
// clk_byte it sends that word as two bytes, low byte first. clk_byte is exactly twice
// clk_word and both leave the same divider, so every rising edge of clk_word comes with
// a rising edge of clk_byte and the two are timed as one clock group.
module pitar_tx_lane #(
  // The marker is no 16-bit window of PRBS7 at any rotation, and from PRBS7 or idle
  // into the framing sequence it is found only where it was sent.
  parameter logic [15:0] MARKER  = 16'hF0C5,
  parameter logic [15:0] FRAME_1 = 16'h0000,
  parameter logic [15:0] FRAME_2 = 16'hFFFF,
  parameter logic [15:0] FRAME_3 = 16'h0000
) (
  input  logic        clk_word,
  input  logic        clk_byte,
  // reset released on clk_word and on clk_byte
  input  logic        rstb,
  input  logic        byte_rstb,
  input  logic [2:0]  pattern,
  input  logic [15:0] data,
  input  logic        prbs_load,
  input  logic [6:0]  prbs_seed,
  output logic [7:0]  byte_out
);

  localparam logic [2:0] IDLE    = 3'd0;
  localparam logic [2:0] PRBS    = 3'd1;
  localparam logic [2:0] FRAMING = 3'd2;
  localparam logic [2:0] CLOCK   = 3'd3;
  localparam logic [2:0] DATA    = 3'd4;

  // 1010... on the wire, bit 0 first
  localparam logic [15:0] CLOCK_WORD = 16'h5555;

  logic [2:0]  mode;
  logic [15:0] prbs_word;
  logic [1:0]  frame_index;
  logic [15:0] frame_word;
  logic [15:0] data_word;
  logic [15:0] word;
  logic        toggle;

  // sources
  pitar_prbs7 prbs (
    .clk    (clk_word),
    .rstb   (rstb),
    .enable (pattern == PRBS),
    .load   (prbs_load),
    .seed   (prbs_seed),
    .data   (prbs_word)
  );

  // A load takes priority over the PRBS step, so that cycle sends an idle word
  // rather than repeating the last PRBS word.
  always_ff @(posedge clk_word or negedge rstb) begin
    if (!rstb) begin
      mode        <= IDLE;
      frame_index <= '0;
      frame_word  <= '0;
      data_word   <= '0;
    end else begin
      mode      <= (pattern == PRBS && prbs_load) ? IDLE : pattern;
      data_word <= data;

      if (pattern == FRAMING) begin
        frame_index <= frame_index + 2'd1;
        case (frame_index)
          2'd0:    frame_word <= MARKER;
          2'd1:    frame_word <= FRAME_1;
          2'd2:    frame_word <= FRAME_2;
          default: frame_word <= FRAME_3;
        endcase
      end else begin
        frame_index <= '0;
      end
    end
  end

  // pattern select
  always_ff @(posedge clk_word or negedge rstb) begin
    if (!rstb) begin
      word   <= '0;
      toggle <= 1'b0;
    end else begin
      toggle <= !toggle;
      case (mode)
        PRBS:    word <= prbs_word;
        FRAMING: word <= frame_word;
        CLOCK:   word <= CLOCK_WORD;
        DATA:    word <= data_word;
        default: word <= '0;
      endcase
    end
  end

  // 16:8 gearbox
  logic       toggle_seen;
  logic       low_next;
  logic [7:0] high_byte;

  // toggle changes just after every clk_word edge. The clk_byte edge in the middle of
  // the word sees it changed and sends the low byte, and the edge that comes with the
  // next clk_word edge still sees the old value and sends the high byte. That second
  // edge is a hold check against clk_word's flops, which the clock tree must meet.
  assign low_next = toggle ^ toggle_seen;

  always_ff @(posedge clk_byte or negedge byte_rstb) begin
    if (!byte_rstb) begin
      toggle_seen <= 1'b0;
      high_byte   <= '0;
      byte_out    <= '0;
    end else begin
      toggle_seen <= toggle;
      if (low_next) begin
        byte_out  <= word[7:0];
        high_byte <= word[15:8];
      end else begin
        byte_out <= high_byte;
      end
    end
  end

endmodule
