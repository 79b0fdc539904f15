// Output buffer and clock gate model
`timescale 1s/1fs

module outbuf (
  input  logic in,
  input  logic en,
  output logic out
);

  logic retime_1, retime_2, gate;

  initial begin
    retime_1 = 0;
    retime_2 = 0;
    gate = 0;
  end

  // Retime the enable on the ring clock
  always @(posedge in) begin
    retime_1 <= (en === 1'b1);
    retime_2 <= retime_1;
  end

  // Hold the gate while the clock is high, so that no pulse is cut
  always @(in or retime_2) if (!in) gate = retime_2;

  assign out = in & gate;

endmodule
