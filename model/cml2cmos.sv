// CML to CMOS converter model
`timescale 1s/1fs

module cml2cmos (
  input  logic in,
  output logic out
);

  assign out = in;

endmodule
