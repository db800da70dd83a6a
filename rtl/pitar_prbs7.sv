// PRBS7 (x^7 + x^6 + 1) source, 16 bits a word clock
module pitar_prbs7 (
  input  logic        clk,
  input  logic        rstb,
  input  logic        enable,
  input  logic        load,
  // register before the first bit: bit 0 the newest, bit 6 the oldest
  input  logic [6:0]  seed,
  // bit 0 goes on the wire first
  output logic [15:0] data
);

  logic [6:0]  state;
  logic [15:0] next_data;

  // sixteen steps of b[n] = b[n-7] ^ b[n-6]
  function automatic logic [15:0] advance(input logic [6:0] register);
    logic [22:0] bits;
    for (int i = 0; i < 7; i++)
      bits[i] = register[6 - i];
    for (int k = 7; k < 23; k++)
      bits[k] = bits[k - 7] ^ bits[k - 6];
    return bits[22:7];
  endfunction

  assign next_data = advance(state);

  // An all-zero seed would lock the register, so it loads all ones instead.
  always_ff @(posedge clk or negedge rstb) begin
    if (!rstb) begin
      state <= 7'h7f;
      data  <= '0;
    end else if (load) begin
      state <= (seed == 7'd0) ? 7'h7f : seed;
    end else if (enable) begin
      state <= {next_data[9], next_data[10], next_data[11], next_data[12],
                next_data[13], next_data[14], next_data[15]};
      data  <= next_data;
    end
  end

endmodule
