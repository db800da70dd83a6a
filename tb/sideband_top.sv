// Two sideband ends on their own word clocks, wired back to back; flip inverts a wire
`timescale 1ns / 1ps

module sideband_top (
  input  logic        clk_a,
  input  logic        clk_b,
  input  logic        rstb,
  input  logic        flip_ab,
  input  logic        flip_ba,

  input  logic        send_a,
  input  logic [2:0]  send_type_a,
  input  logic [17:0] send_payload_a,
  output logic        send_busy_a,
  output logic        received_a,
  output logic [2:0]  received_type_a,
  output logic [17:0] received_payload_a,
  output logic        frame_error_a,

  input  logic        send_b,
  input  logic [2:0]  send_type_b,
  input  logic [17:0] send_payload_b,
  output logic        send_busy_b,
  output logic        received_b,
  output logic [2:0]  received_type_b,
  output logic [17:0] received_payload_b,
  output logic        frame_error_b,

  output logic        line_ab,
  output logic        line_ba
);

  logic out_a;
  logic out_b;

  assign line_ab = out_a ^ flip_ab;
  assign line_ba = out_b ^ flip_ba;

  pitar_sideband end_a (
    .clk              (clk_a),
    .rstb             (rstb),
    .send             (send_a),
    .send_type        (send_type_a),
    .send_payload     (send_payload_a),
    .send_busy        (send_busy_a),
    .line_out         (out_a),
    .line_in          (line_ba),
    .received         (received_a),
    .received_type    (received_type_a),
    .received_payload (received_payload_a),
    .frame_error      (frame_error_a)
  );

  pitar_sideband end_b (
    .clk              (clk_b),
    .rstb             (rstb),
    .send             (send_b),
    .send_type        (send_type_b),
    .send_payload     (send_payload_b),
    .send_busy        (send_busy_b),
    .line_out         (out_b),
    .line_in          (line_ab),
    .received         (received_b),
    .received_type    (received_type_b),
    .received_payload (received_payload_b),
    .frame_error      (frame_error_b)
  );

endmodule
