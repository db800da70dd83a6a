// Reset-test known answer: five output bits stay unknown (loose 0 to 2, floating 1, late 5)
`timescale 1ns / 1ps

module reset_known (
  input  logic       clk,
  input  logic       rstb,
  input  logic [3:0] d,
  input  logic       spoil,
  output logic [3:0] kept,
  output logic [2:0] loose,
  output logic [1:0] floating,
  output logic [7:0] late
);

  always_ff @(posedge clk or negedge rstb) begin
    if (!rstb)
      kept <= '0;
    else
      kept <= d;
  end

  // no reset and no clock edge in the bench, so it stays unknown
  always_ff @(posedge clk)
    loose <= d[2:0];

  assign floating = {1'bz, 1'b0};
  assign late     = {2'b00, spoil, 5'b00000};

endmodule

module reset_known_bench;

  logic       clk = 1'b0;
  logic       rstb;
  logic [3:0] d = 4'b1010;
  logic       spoil = 1'b0;
  logic [3:0] kept;
  logic [2:0] loose;
  logic [1:0] floating;
  logic [7:0] late;

  reset_known dut (.*);

  initial begin
    rstb = 1'b1;
    #1 rstb = 1'b0;
    #1 $display("sample first kept %b", kept);
    $display("sample first loose %b", loose);
    $display("sample first floating %b", floating);
    $display("sample first late %b", late);
    spoil = 1'bx;
    #1 $display("sample second kept %b", kept);
    $display("sample second loose %b", loose);
    $display("sample second floating %b", floating);
    $display("sample second late %b", late);
    $display("reset bench done");
    $finish;
  end

endmodule
