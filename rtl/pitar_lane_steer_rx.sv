// RX lane steering: each logical lane takes the word of the physical lane that the lane
// map gives it. With shift repair that is physical lane i, i+1 or i+2; a logical lane
// with no physical lane reads zeros.
module pitar_lane_steer_rx #(
  parameter int WIDTH = 16
) (
  input  logic [15:0][4:0]     physical_of_logical,
  input  logic [18*WIDTH-1:0]  physical,
  output logic [16*WIDTH-1:0]  logical
);

  always_comb begin
    logical = '0;
    for (int lane = 0; lane < 16; lane++) begin
      for (int shift = 0; shift < 3; shift++) begin
        if (physical_of_logical[lane] == 5'(lane + shift))
          logical[lane*WIDTH +: WIDTH] = physical[(lane + shift)*WIDTH +: WIDTH];
      end
    end
  end

endmodule
