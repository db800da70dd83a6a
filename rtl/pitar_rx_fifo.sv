// One RX lane's asynchronous FIFO from its forwarded byte clock to the RX die's own
// word clock. The write side stores a byte on every clk_byte edge and never stalls; the
// read side waits after a clear until the FIFO is about half full and then takes a
// 16-bit word (earlier byte low) on every clk_word edge. Gray pointers cross each way
// through two-flop synchronisers, and overflow or underflow sets a sticky flag that only
// a clear or a reset removes.
module pitar_rx_fifo #(
  parameter int DEPTH = 16,
  // Read-side fill in bytes at which reads start. The read side sees the write
  // pointer about four bytes late and the write side sees the read pointer about two
  // bytes late, so this level centres the fill between the two flags.
  parameter int START_LEVEL = (DEPTH - 5) / 2,
  // words after a clear before a FIFO that has not started flags underflow
  parameter int START_WORDS = 8
) (
  input  logic        clk_byte,
  input  logic        wrstb,
  input  logic [7:0]  byte_in,

  input  logic        clk_word,
  input  logic        rstb,
  input  logic        clear,
  output logic [15:0] word_out,
  output logic        word_valid,
  output logic        overflow,
  output logic        underflow
);

  // Pointers carry one wrap bit. The write pointer counts bytes and the read
  // pointer counts words, so each steps by one and its Gray code by one bit.
  localparam int BYTE_BITS = $clog2(DEPTH) + 1;
  localparam int WORD_BITS = BYTE_BITS - 1;

  localparam logic [BYTE_BITS-1:0] FULL  = BYTE_BITS'(DEPTH);
  localparam logic [BYTE_BITS-1:0] START = BYTE_BITS'(START_LEVEL);
  localparam logic [BYTE_BITS-1:0] PAIR  = BYTE_BITS'(2);

  // write side masks its overflow check for this many bytes after it sees a clear
  localparam int BLANK_BYTES = 8;
  // read side ignores the write side's flag for this many words after a clear
  localparam int MASK_WORDS = 6;

  function automatic logic [BYTE_BITS-1:0] byte_from_gray(input logic [BYTE_BITS-1:0] gray);
    logic [BYTE_BITS-1:0] binary;
    binary[BYTE_BITS-1] = gray[BYTE_BITS-1];
    for (int i = BYTE_BITS - 2; i >= 0; i--)
      binary[i] = binary[i + 1] ^ gray[i];
    return binary;
  endfunction

  function automatic logic [WORD_BITS-1:0] word_from_gray(input logic [WORD_BITS-1:0] gray);
    logic [WORD_BITS-1:0] binary;
    binary[WORD_BITS-1] = gray[WORD_BITS-1];
    for (int i = WORD_BITS - 2; i >= 0; i--)
      binary[i] = binary[i + 1] ^ gray[i];
    return binary;
  endfunction

  logic [7:0] memory [DEPTH];

  // write side (clk_byte)
  logic [BYTE_BITS-1:0] write_pointer;
  logic [BYTE_BITS-1:0] write_next;
  logic [BYTE_BITS-1:0] write_gray;
  logic [WORD_BITS-1:0] read_gray_meta;
  logic [WORD_BITS-1:0] read_gray_sync;
  logic [WORD_BITS-1:0] read_seen;
  logic [BYTE_BITS-1:0] write_fill;
  logic [2:0]           clear_sync;
  logic                 clear_seen;
  logic [3:0]           blank;
  logic                 write_overflow;

  // read side (clk_word)
  logic [WORD_BITS-1:0] read_pointer;
  logic [WORD_BITS-1:0] read_next;
  logic [WORD_BITS-1:0] read_gray;
  logic [BYTE_BITS-1:0] write_gray_meta;
  logic [BYTE_BITS-1:0] write_gray_sync;
  logic [BYTE_BITS-1:0] write_seen;
  logic [BYTE_BITS-1:0] read_fill;
  logic                 clear_toggle;
  logic [1:0]           flush;
  logic                 started;
  logic                 read;
  logic [3:0]           waited;
  logic [2:0]           mask;
  logic                 overflow_meta;
  logic                 overflow_sync;

  // write side

  // Bytes that the write side cannot yet prove read. Its view of the read pointer is
  // late, so the count is high by a word or two and a flag is never missed.
  assign write_next = write_pointer + 1'b1;
  assign read_seen  = word_from_gray(read_gray_sync);
  assign write_fill = write_pointer - {read_seen, 1'b0};

  // clear arrives as a toggle through two flops, the third finds its edge
  assign clear_seen = clear_sync[2] ^ clear_sync[1];

  always_ff @(posedge clk_byte) begin
    memory[write_pointer[BYTE_BITS-2:0]] <= byte_in;
  end

  always_ff @(posedge clk_byte or negedge wrstb) begin
    if (!wrstb) begin
      write_pointer  <= '0;
      write_gray     <= '0;
      read_gray_meta <= '0;
      read_gray_sync <= '0;
      clear_sync     <= '0;
      blank          <= '0;
      write_overflow <= 1'b0;
    end else begin
      write_pointer  <= write_next;
      write_gray     <= write_next ^ (write_next >> 1);
      read_gray_meta <= read_gray;
      read_gray_sync <= read_gray_meta;
      clear_sync     <= {clear_sync[1:0], clear_toggle};

      // The read pointer jumps two words after a clear, and a jump can be caught
      // half changed, so the check rests from the clear's arrival until the jump
      // has settled.
      if (clear_seen) begin
        blank          <= 4'(BLANK_BYTES);
        write_overflow <= 1'b0;
      end else if (blank != '0) begin
        blank <= blank - 4'd1;
      end else if (write_fill >= FULL) begin
        write_overflow <= 1'b1;
      end
    end
  end

  // read side

  // bytes that the read side can prove written
  assign write_seen = byte_from_gray(write_gray_sync);
  assign read_fill  = write_seen - {read_pointer, 1'b0};
  assign read       = (started || read_fill >= START) && read_fill >= PAIR
                      && !clear && flush == '0;

  // next read pointer: the flush jump or one word on
  assign read_next = (flush == 2'd1) ? write_seen[BYTE_BITS-1:1] : read_pointer + 1'b1;

  always_ff @(posedge clk_word or negedge rstb) begin
    if (!rstb)
      word_out <= '0;
    else if (read)
      word_out <= {memory[{read_pointer[WORD_BITS-2:0], 1'b1}],
                   memory[{read_pointer[WORD_BITS-2:0], 1'b0}]};
  end

  // A reset acts as a clear, so the first cycles after it flush the FIFO too.
  always_ff @(posedge clk_word or negedge rstb) begin
    if (!rstb) begin
      read_pointer    <= '0;
      read_gray       <= '0;
      write_gray_meta <= '0;
      write_gray_sync <= '0;
      clear_toggle    <= 1'b0;
      flush           <= 2'd3;
      started         <= 1'b0;
      waited          <= '0;
      word_valid      <= 1'b0;
      underflow       <= 1'b0;
      mask            <= '0;
      overflow_meta   <= 1'b0;
      overflow_sync   <= 1'b0;
      overflow        <= 1'b0;
    end else begin
      write_gray_meta <= write_gray;
      write_gray_sync <= write_gray_meta;
      overflow_meta   <= write_overflow;
      overflow_sync   <= overflow_meta;
      word_valid      <= read;

      if (clear || flush == 2'd3) begin
        clear_toggle <= !clear_toggle;
        flush        <= 2'd2;
        started      <= 1'b0;
        waited       <= '0;
        underflow    <= 1'b0;
        overflow     <= 1'b0;
        mask         <= 3'(MASK_WORDS);
      end else begin
        if (mask != '0)
          mask <= mask - 3'd1;
        else if (overflow_sync)
          overflow <= 1'b1;

        // Drop what is stored by moving the read pointer up to the write
        // pointer that is seen. The write side is already masking its check.
        if (flush != '0) begin
          flush <= flush - 2'd1;
          if (flush == 2'd1) begin
            read_pointer <= read_next;
            read_gray    <= read_next ^ (read_next >> 1);
          end
        end else if (read) begin
          started      <= 1'b1;
          read_pointer <= read_next;
          read_gray    <= read_next ^ (read_next >> 1);
        end else if (started) begin
          underflow <= 1'b1;
        end else if (waited == 4'(START_WORDS)) begin
          underflow <= 1'b1;
        end else begin
          waited <= waited + 4'd1;
        end
      end
    end
  end

endmodule
