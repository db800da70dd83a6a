// Self-synchronising PRBS7 checker over the recovered 16-bit words.
// Every bit is predicted from the seven received before it (b[n] = b[n-7] ^ b[n-6]),
// so the checker needs no seed and no word alignment. A mismatch costs three
// errors for one flipped bit, because that bit also feeds two later predictions.
// It also counts the fully checked words (every bit predicted from seven received ones),
// so a window with missing words cannot pass on a zero error count. Note that an
// all-zero stream predicts itself and counts no errors.
module pitar_prbs7_check #(
  parameter int ERROR_WIDTH = 16
) (
  input  logic                   clk,
  input  logic                   rstb,
  input  logic                   clear,
  input  logic                   valid,
  // errors are counted only while enable is high
  input  logic                   enable,
  // bit 0 is the earliest bit on the wire
  input  logic [15:0]            data,
  output logic [ERROR_WIDTH-1:0] errors,
  // words counted while enable is high whose every bit was checked, saturating
  output logic [7:0]             checked
);

  // last seven bits, bit 0 the oldest
  logic [6:0]  history;
  logic        primed;

  logic [22:0] stream;
  logic [15:0] mismatch;
  logic [4:0]  word_errors;
  logic [ERROR_WIDTH:0] total;

  assign stream = {data, history};

  // Right after a clear the history is empty, so the first seven bits of
  // that word only fill it and are not checked.
  always_comb begin
    word_errors = '0;
    for (int i = 0; i < 16; i++) begin
      mismatch[i] = stream[i + 7] ^ stream[i + 1] ^ stream[i];
      if (mismatch[i] && (primed || i >= 7))
        word_errors = word_errors + 5'd1;
    end
  end

  // saturating count
  assign total = {1'b0, errors} + {{(ERROR_WIDTH - 4){1'b0}}, word_errors};

  always_ff @(posedge clk or negedge rstb) begin
    if (!rstb) begin
      history <= '0;
      primed  <= 1'b0;
      errors  <= '0;
      checked <= '0;
    end else if (clear) begin
      history <= '0;
      primed  <= 1'b0;
      errors  <= '0;
      checked <= '0;
    end else if (valid) begin
      history <= data[15:9];
      primed  <= 1'b1;
      if (enable)
        errors <= total[ERROR_WIDTH] ? '1 : total[ERROR_WIDTH-1:0];
      if (enable && primed && checked != '1)
        checked <= checked + 8'd1;
    end
  end

endmodule
