// Lane map with TX and RX steering around a link whose bad lanes carry garbage
`timescale 1ns / 1ps

module pitar_lane_map_top (
  input  logic [17:0]      bad,
  input  logic [255:0]     logical_in,
  output logic [15:0][4:0] physical_of_logical,
  output logic [17:0][4:0] logical_of_physical,
  output logic [17:0]      used,
  output logic             error,
  output logic [287:0]     physical,
  output logic [255:0]     logical_out
);

  logic [287:0] received;

  pitar_lane_map map (
    .bad                 (bad),
    .physical_of_logical (physical_of_logical),
    .logical_of_physical (logical_of_physical),
    .used                (used),
    .error               (error)
  );

  pitar_lane_steer_tx steer_tx (
    .logical_of_physical (logical_of_physical),
    .logical             (logical_in),
    .physical            (physical)
  );

  // a bad lane delivers the inverse of what was sent
  always_comb begin
    for (int lane = 0; lane < 18; lane++)
      received[lane*16 +: 16] = bad[lane] ? ~physical[lane*16 +: 16] : physical[lane*16 +: 16];
  end

  pitar_lane_steer_rx steer_rx (
    .physical_of_logical (physical_of_logical),
    .physical            (received),
    .logical             (logical_out)
  );

endmodule
