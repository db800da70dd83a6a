// One lane's stage of the register chain, inside its RX slice. The common block's register
// block sends each access to a lane page down the chain of slices as a token that counts
// the lanes still to pass; the slice that takes it at count 0 answers a read with its own
// fields, or holds a FORCE_CODE write, and every token goes on to the common block, so the
// lanes' status never needs ports of its own on the common block.
//
// token: [0] valid, [1] write, [3:2] page, [8:4] lanes to pass (31 once taken), [30:9] data
module pitar_lane_regs (
  input  logic        clk,
  input  logic        rstb,

  input  logic [30:0] chain_in,
  output logic [30:0] chain_out,

  // the lane's status
  input  logic [6:0]  code,
  input  logic [6:0]  left,
  input  logic [6:0]  right,
  input  logic        fallback,
  input  logic [6:0]  pitch,
  input  logic        pitch_moved,
  input  logic        forced,

  // the lane's override, applied by its scan at the next start or retrain
  output logic        force_enable,
  output logic [6:0]  force_code
);

  localparam logic [1:0] LANE_PAGE  = 2'd0;
  localparam logic [1:0] FORCE_PAGE = 2'd1;
  localparam logic [1:0] PITCH_PAGE = 2'd2;
  localparam logic [4:0] TAKEN      = 5'd31;

  logic [30:0] held;
  logic        valid;
  logic        write;
  logic [1:0]  page;
  logic [4:0]  count;
  logic [21:0] data;
  logic        here;
  logic [4:0]  count_next;
  logic [21:0] answer;

  always_ff @(posedge clk or negedge rstb) begin
    if (!rstb)
      held <= '0;
    else
      held <= chain_in;
  end

  assign valid = held[0];
  assign write = held[1];
  assign page  = held[3:2];
  assign count = held[8:4];
  assign data  = held[30:9];
  assign here  = valid && (count == '0);

  always_comb begin
    if (count == '0)
      count_next = TAKEN;
    else if (count == TAKEN)
      count_next = TAKEN;
    else
      count_next = count - 5'd1;
  end

  always_comb begin
    case (page)
      LANE_PAGE:  answer = {fallback, right, left, code};
      FORCE_PAGE: answer = {14'd0, force_enable, force_code};
      PITCH_PAGE: answer = {13'd0, forced, pitch_moved, pitch};
      default:    answer = '0;
    endcase
  end

  always_ff @(posedge clk or negedge rstb) begin
    if (!rstb) begin
      chain_out    <= '0;
      force_enable <= 1'b0;
      force_code   <= '0;
    end else begin
      chain_out <= {(here && !write) ? answer : data, count_next, page, write, valid};
      if (here && write && page == FORCE_PAGE) begin
        force_enable <= data[7];
        force_code   <= data[6:0];
      end
    end
  end

endmodule
