// Register block of the RX die on its word clock. It shows the lane map and the wake
// sequencer's state and error cause, holds the forced bad-lane mask and the scan's timing,
// and reaches every lane's code, edges, pitch and forced code through the register chain
// of the slices. Common registers read back one cycle after the strobe and lane pages
// once their token has come round the chain; a read that comes while a lane read is in
// flight is dropped and flagged, and a scan timing that leaves no checked word or no
// findable edge is refused.
module pitar_regs #(
  parameter int LANES        = 18,
  parameter int SETTLE_WORDS = 8,
  parameter int WINDOW_WORDS = 16,
  parameter int TRACK_WIDTH  = 6,
  // fewest settle words that cover the FIFO's start after a clear
  parameter int SETTLE_MIN   = 8
) (
  input  logic                  clk,
  input  logic                  rstb,

  // bus
  input  logic [7:0]            address,
  input  logic                  write,
  input  logic [31:0]           write_data,
  input  logic                  read,
  output logic [31:0]           read_data,
  output logic                  read_valid,

  // register chain through the slices, token as in pitar_lane_regs
  output logic [30:0]           chain_out,
  input  logic [30:0]           chain_in,
  // a FORCE_CODE write has not yet come round the chain
  output logic                  writes_pending,

  // lanes
  input  logic [LANES-1:0]      lane_bad,
  input  logic [LANES-1:0]      lane_trained,
  input  logic [LANES-1:0][4:0] lane_logical,
  input  logic [LANES-1:0]      lane_used,
  input  logic [LANES-1:0]      mask,

  // wake
  input  logic [3:0]            wake_state,
  input  logic [3:0]            error_cause,
  input  logic                  link_up,
  input  logic                  retraining,
  input  logic [7:0]            clock_count,

  // overrides and scan timing
  output logic                  force_mask_enable,
  output logic [LANES-1:0]      force_mask,
  output logic [7:0]            settle_words,
  output logic [7:0]            window_words,
  output logic [3:0]            track_width
);

  localparam logic [7:0] STATUS     = 8'h00;
  localparam logic [7:0] BAD        = 8'h01;
  localparam logic [7:0] MASK       = 8'h02;
  localparam logic [7:0] USED       = 8'h03;
  localparam logic [7:0] FORCE_MASK = 8'h04;
  localparam logic [7:0] SCAN       = 8'h05;
  localparam logic [7:0] LANE       = 8'h20;
  localparam logic [7:0] FORCE_CODE = 8'h40;
  localparam logic [7:0] PITCH      = 8'h60;

  localparam logic [1:0] LANE_PAGE  = 2'd0;
  localparam logic [1:0] FORCE_PAGE = 2'd1;
  localparam logic [1:0] PITCH_PAGE = 2'd2;

  logic [31:0] selected;
  logic        lane_page;
  logic        force_page;
  logic        pitch_page;
  logic [4:0]  lane;
  logic [1:0]  page;
  logic        refused;
  logic        dropped;
  logic        scan_legal;
  logic        unused_data;

  // the returning token's count says only that it was taken
  assign unused_data = ^{write_data[30:20], chain_in[8:4]};

  assign lane       = address[4:0];
  assign lane_page  = (address[7:5] == LANE[7:5]) && (32'(lane) < LANES);
  assign force_page = (address[7:5] == FORCE_CODE[7:5]) && (32'(lane) < LANES);
  assign pitch_page = (address[7:5] == PITCH[7:5]) && (32'(lane) < LANES);
  assign page       = force_page ? FORCE_PAGE : pitch_page ? PITCH_PAGE : LANE_PAGE;

  // A settle shorter than the FIFO's start leaves no checked word, no window word
  // lets every code pass, and a retrain window of no width finds no edge.
  assign scan_legal = (write_data[7:0] >= 8'(SETTLE_MIN)) && (write_data[15:8] != '0)
                   && (write_data[19:16] != '0);

  // common registers
  always_comb begin
    case (address)
      STATUS:     selected = {8'd0, clock_count, 4'd0, dropped, refused, retraining, link_up,
                              error_cause, wake_state};
      BAD:        selected = 32'(lane_bad);
      MASK:       selected = 32'(mask);
      USED:       selected = 32'(lane_used);
      FORCE_MASK: selected = {force_mask_enable, 31'(force_mask)};
      SCAN:       selected = {12'd0, track_width, window_words, settle_words};
      default:    selected = '0;
    endcase
  end

  // Accesses to the lane pages. One read is in flight at a time, and its common
  // fields are taken when it leaves. A FORCE_CODE write takes the chain ahead of a
  // lane read in the same cycle, which is then dropped.
  logic        chain_read;
  logic        chain_write;
  logic        accept;
  logic        in_flight;
  logic [6:0]  held_fields;
  logic [5:0]  writes_out;
  logic        returned_read;
  logic        returned_write;
  logic [21:0] returned;
  logic [31:0] lane_word;

  assign chain_read     = read && (lane_page || force_page || pitch_page);
  assign chain_write    = write && force_page;
  assign accept         = read && !in_flight && !(chain_read && chain_write);
  assign returned_read  = chain_in[0] && !chain_in[1];
  assign returned_write = chain_in[0] && chain_in[1];
  assign returned       = chain_in[30:9];
  assign writes_pending = writes_out != '0;

  always_comb begin
    case (chain_in[3:2])
      LANE_PAGE:  lane_word = {held_fields[6:2], returned[21], held_fields[1:0], 1'b0, returned[20:14],
                               1'b0, returned[13:7], 1'b0, returned[6:0]};
      FORCE_PAGE: lane_word = {returned[7], 24'd0, returned[6:0]};
      PITCH_PAGE: lane_word = {22'd0, returned[8:7], 1'b0, returned[6:0]};
      default:    lane_word = '0;
    endcase
  end

  always_ff @(posedge clk or negedge rstb) begin
    if (!rstb) begin
      chain_out   <= '0;
      in_flight   <= 1'b0;
      held_fields <= '0;
      writes_out  <= '0;
      read_data   <= '0;
      read_valid  <= 1'b0;
      dropped     <= 1'b0;
    end else begin
      chain_out  <= '0;
      read_valid <= 1'b0;

      if (chain_write)
        chain_out <= {14'd0, write_data[31], write_data[6:0], lane, FORCE_PAGE, 1'b1, 1'b1};
      else if (accept && chain_read)
        chain_out <= {22'd0, lane, page, 1'b0, 1'b1};

      if (accept && chain_read) begin
        in_flight   <= 1'b1;
        held_fields <= {lane_logical[lane], lane_trained[lane], lane_bad[lane]};
      end else if (accept) begin
        read_data  <= selected;
        read_valid <= 1'b1;
      end else if (returned_read) begin
        in_flight  <= 1'b0;
        read_data  <= lane_word;
        read_valid <= 1'b1;
      end

      if (chain_write && !returned_write)
        writes_out <= writes_out + 6'd1;
      else if (returned_write && !chain_write)
        writes_out <= writes_out - 6'd1;

      // set by a dropped read until the next STATUS read is taken
      if (read && !accept)
        dropped <= 1'b1;
      else if (accept && address == STATUS)
        dropped <= 1'b0;
    end
  end

  // A refused SCAN write keeps the old timing and sets refused until the next
  // accepted one.
  always_ff @(posedge clk or negedge rstb) begin
    if (!rstb) begin
      force_mask_enable <= 1'b0;
      force_mask        <= '0;
      settle_words      <= 8'(SETTLE_WORDS);
      window_words      <= 8'(WINDOW_WORDS);
      track_width       <= 4'(TRACK_WIDTH);
      refused           <= 1'b0;
    end else if (write) begin
      if (address == FORCE_MASK) begin
        force_mask_enable <= write_data[31];
        force_mask        <= write_data[LANES-1:0];
      end else if (address == SCAN && scan_legal) begin
        settle_words <= write_data[7:0];
        window_words <= write_data[15:8];
        track_width  <= write_data[19:16];
        refused      <= 1'b0;
      end else if (address == SCAN) begin
        refused <= 1'b1;
      end
    end
  end

endmodule
