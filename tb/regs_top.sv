// Register block with 18 lanes' register stages chained as in pitar_rx, the lanes' status driven by the testbench
module regs_top (
  input  logic              clk,
  input  logic              rstb,
  input  logic [7:0]        address,
  input  logic              write,
  input  logic [31:0]       write_data,
  input  logic              read,
  output logic [31:0]       read_data,
  output logic              read_valid,
  output logic              writes_pending,

  input  logic [17:0][6:0]  lane_code,
  input  logic [17:0][6:0]  lane_left,
  input  logic [17:0][6:0]  lane_right,
  input  logic [17:0]       lane_bad,
  input  logic [17:0]       lane_trained,
  input  logic [17:0]       lane_fallback,
  input  logic [17:0][6:0]  lane_pitch,
  input  logic [17:0]       lane_pitch_moved,
  input  logic [17:0]       lane_forced,
  input  logic [17:0][4:0]  lane_logical,
  input  logic [17:0]       lane_used,
  input  logic [17:0]       mask,
  input  logic [3:0]        wake_state,
  input  logic [3:0]        error_cause,
  input  logic              link_up,
  input  logic              retraining,
  input  logic [7:0]        clock_count,

  output logic [17:0]       force_code_enable,
  output logic [17:0][6:0]  force_code,
  output logic              force_mask_enable,
  output logic [17:0]       force_mask,
  output logic [7:0]        settle_words,
  output logic [7:0]        window_words,
  output logic [3:0]        track_width
);

  logic [18:0][30:0] chain;

  pitar_regs regs (
    .clk               (clk),
    .rstb              (rstb),
    .address           (address),
    .write             (write),
    .write_data        (write_data),
    .read              (read),
    .read_data         (read_data),
    .read_valid        (read_valid),
    .chain_out         (chain[0]),
    .chain_in          (chain[18]),
    .writes_pending    (writes_pending),
    .lane_bad          (lane_bad),
    .lane_trained      (lane_trained),
    .lane_logical      (lane_logical),
    .lane_used         (lane_used),
    .mask              (mask),
    .wake_state        (wake_state),
    .error_cause       (error_cause),
    .link_up           (link_up),
    .retraining        (retraining),
    .clock_count       (clock_count),
    .force_mask_enable (force_mask_enable),
    .force_mask        (force_mask),
    .settle_words      (settle_words),
    .window_words      (window_words),
    .track_width       (track_width)
  );

  for (genvar lane = 0; lane < 18; lane++) begin : lanes
    pitar_lane_regs stage (
      .clk          (clk),
      .rstb         (rstb),
      .chain_in     (chain[lane]),
      .chain_out    (chain[lane + 1]),
      .code         (lane_code[lane]),
      .left         (lane_left[lane]),
      .right        (lane_right[lane]),
      .fallback     (lane_fallback[lane]),
      .pitch        (lane_pitch[lane]),
      .pitch_moved  (lane_pitch_moved[lane]),
      .forced       (lane_forced[lane]),
      .force_enable (force_code_enable[lane]),
      .force_code   (force_code[lane])
    );
  end

endmodule
