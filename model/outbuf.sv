// Output buffer and clock gate model
`timescale 1s/1fs

module outbuf (
  input  logic in,
  input  logic en,
  input  logic hold,
  input  logic iref_on,
  output logic out
);

  logic retime_1, retime_2, gate;

  initial begin
    retime_1 = 0;
    retime_2 = 0;
    gate = 0;
  end

  // Retime the enable on the ring clock
  always @(posedge in) if (iref_on === 1'b1) begin
    retime_1 <= (en === 1'b1);
    retime_2 <= retime_1;
  end

  // Hold the gate while the clock is high, so that no pulse is cut
  always @(in or retime_2) if (!in && iref_on === 1'b1) gate = retime_2;

  // A latch without tail current holds no state: the hold pulls every stage closed, and without it
  // the state is unknown until the clock has retimed en again.
  always @(iref_on or hold) if (iref_on !== 1'b1) begin
    retime_1 = (hold === 1'b1) ? 1'b0 : 1'bx;
    retime_2 = retime_1;
    gate = retime_1;
  end

  assign out = (iref_on === 1'b1) ? in & gate : 1'b0;

endmodule
