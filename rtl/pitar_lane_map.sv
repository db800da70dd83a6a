// Lane map for 16 logical lanes on 18 physical lanes, the same on both dies. Logical
// lane i goes to the i-th physical lane that is not bad, so every lane above a bad one
// moves up by one and the two top lanes are the spares. More than two bad lanes is an
// error, and a lane that carries no logical lane reads 31.
module pitar_lane_map (
  input  logic [17:0]      bad,
  output logic [15:0][4:0] physical_of_logical,
  output logic [17:0][4:0] logical_of_physical,
  output logic [17:0]      used,
  output logic             error
);

  localparam logic [4:0] NONE = 5'd31;

  int         next_logical;
  logic [4:0] bad_count;

  always_comb begin
    physical_of_logical = {16{NONE}};
    logical_of_physical = {18{NONE}};
    used                = '0;
    next_logical        = 0;
    bad_count           = '0;

    for (int physical = 0; physical < 18; physical++) begin
      if (bad[physical]) begin
        bad_count = bad_count + 5'd1;
      end else if (next_logical < 16) begin
        physical_of_logical[next_logical] = 5'(physical);
        logical_of_physical[physical]     = 5'(next_logical);
        used[physical]                    = 1'b1;
        next_logical                      = next_logical + 1;
      end
    end

    error = bad_count > 5'd2;
  end

endmodule
