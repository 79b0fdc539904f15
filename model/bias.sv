// Bias model
`timescale 1s/1fs

module bias (
  input  logic en,
  output logic iref_on,
  output real  vref,
  output real  vlo,
  output real  vhi
);

  real vref_on, vlo_on, vhi_on;

  initial begin
    vref_on = pll_params::value("vref_v");
    vlo_on = pll_params::value("vlo_v");
    vhi_on = pll_params::value("vhi_v");
  end

  always @(en) begin
    iref_on = (en === 1'b1);
    vref = iref_on ? vref_on : 0.0;
    vlo = iref_on ? vlo_on : 0.0;
    vhi = iref_on ? vhi_on : 0.0;
  end

endmodule
