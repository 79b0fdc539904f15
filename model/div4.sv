// Divide-by-4 model
`timescale 1s/1fs

module div4 (
  input  logic in,
  output logic out
);

  logic half;

  initial begin
    half = 0;
    out = 0;
  end

  always @(posedge in) half <= ~half;

  always @(posedge half) out <= ~out;

endmodule
