// Reset synchroniser of one clock domain: asserted at once, released on the second clock edge
module pitar_reset_sync (
  input  logic clk,
  input  logic rstb,
  output logic rstb_sync
);

  logic [1:0] stages;

  always_ff @(posedge clk or negedge rstb) begin
    if (!rstb)
      stages <= '0;
    else
      stages <= {stages[0], 1'b1};
  end

  assign rstb_sync = stages[1];

endmodule
