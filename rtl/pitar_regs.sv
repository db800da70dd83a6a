// Register block of the RX die on its word clock. It shows every lane's code, edges,
// pitch and verdict, the lane map and the wake sequencer's state and error cause, and
// holds the overrides (a forced code per lane, a forced bad-lane mask) and the scan's
// timing. Reads return data one cycle after the read strobe, writes to read-only
// addresses are ignored, and a scan timing that leaves no checked word or no findable
// edge is refused.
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

  // lanes
  input  logic [LANES-1:0][6:0] lane_code,
  input  logic [LANES-1:0][6:0] lane_left,
  input  logic [LANES-1:0][6:0] lane_right,
  input  logic [LANES-1:0]      lane_bad,
  input  logic [LANES-1:0]      lane_trained,
  input  logic [LANES-1:0]      lane_fallback,
  input  logic [LANES-1:0][6:0] lane_pitch,
  input  logic [LANES-1:0]      lane_pitch_moved,
  input  logic [LANES-1:0]      lane_forced,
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
  output logic [LANES-1:0]      force_code_enable,
  output logic [LANES-1:0][6:0] force_code,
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

  logic [31:0] selected;
  logic        lane_page;
  logic        force_page;
  logic        pitch_page;
  logic [4:0]  lane;
  logic        refused;
  logic        scan_legal;
  logic        unused_data;

  assign unused_data = ^write_data[30:20];

  assign lane       = address[4:0];
  assign lane_page  = (address[7:5] == LANE[7:5]) && (32'(lane) < LANES);
  assign force_page = (address[7:5] == FORCE_CODE[7:5]) && (32'(lane) < LANES);
  assign pitch_page = (address[7:5] == PITCH[7:5]) && (32'(lane) < LANES);

  // A settle shorter than the FIFO's start leaves no checked word, no window word
  // lets every code pass, and a retrain window of no width finds no edge.
  assign scan_legal = (write_data[7:0] >= 8'(SETTLE_MIN)) && (write_data[15:8] != '0)
                   && (write_data[19:16] != '0);

  // read select
  always_comb begin
    selected = '0;
    if (lane_page)
      selected = {lane_logical[lane], lane_fallback[lane], lane_trained[lane], lane_bad[lane],
                  1'b0, lane_right[lane], 1'b0, lane_left[lane], 1'b0, lane_code[lane]};
    else if (force_page)
      selected = {force_code_enable[lane], 24'd0, force_code[lane]};
    else if (pitch_page)
      selected = {22'd0, lane_forced[lane], lane_pitch_moved[lane], 1'b0, lane_pitch[lane]};
    else begin
      case (address)
        STATUS:     selected = {8'd0, clock_count, 5'd0, refused, retraining, link_up, error_cause,
                                wake_state};
        BAD:        selected = 32'(lane_bad);
        MASK:       selected = 32'(mask);
        USED:       selected = 32'(lane_used);
        FORCE_MASK: selected = {force_mask_enable, 31'(force_mask)};
        SCAN:       selected = {12'd0, track_width, window_words, settle_words};
        default:    selected = '0;
      endcase
    end
  end

  always_ff @(posedge clk or negedge rstb) begin
    if (!rstb) begin
      read_data  <= '0;
      read_valid <= 1'b0;
    end else begin
      read_valid <= read;
      if (read)
        read_data <= selected;
    end
  end

  // A refused SCAN write keeps the old timing and sets refused until the next
  // accepted one.
  always_ff @(posedge clk or negedge rstb) begin
    if (!rstb) begin
      force_code_enable <= '0;
      force_code        <= '0;
      force_mask_enable <= 1'b0;
      force_mask        <= '0;
      settle_words      <= 8'(SETTLE_WORDS);
      window_words      <= 8'(WINDOW_WORDS);
      track_width       <= 4'(TRACK_WIDTH);
      refused           <= 1'b0;
    end else if (write) begin
      if (force_page) begin
        force_code_enable[lane] <= write_data[31];
        force_code[lane]        <= write_data[6:0];
      end else if (address == FORCE_MASK) begin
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
