// TX lane steering: each physical lane sends the logical word the lane map gives it, or
// zeros when it carries none. With shift repair a physical lane p can only carry logical
// lane p, p-1 or p-2, so each lane is a three-way select.
module pitar_lane_steer_tx #(
  parameter int WIDTH = 16
) (
  input  logic [17:0][4:0]     logical_of_physical,
  input  logic [16*WIDTH-1:0]  logical,
  output logic [18*WIDTH-1:0]  physical
);

  always_comb begin
    physical = '0;
    for (int lane = 0; lane < 18; lane++) begin
      for (int shift = 0; shift < 3; shift++) begin
        if (lane - shift >= 0 && lane - shift < 16
            && logical_of_physical[lane] == 5'(lane - shift))
          physical[lane*WIDTH +: WIDTH] = logical[(lane - shift)*WIDTH +: WIDTH];
      end
    end
  end

endmodule
