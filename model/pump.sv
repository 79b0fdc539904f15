// Integral and proportional pump model
`timescale 1s/1fs

module pump (
  input  logic       up,
  input  logic       dn,
  input  logic       en,
  input  logic [4:0] trim,
  input  logic       iref_on,
  output real        i_int,
  output real        i_prop
);

  real i_int_code [32];
  real i_prop_code [32];
  bit code_measured [32];
  real mismatch, i_hold;

  initial begin
    for (int c = 0; c < 32; c++) begin
      code_measured[c] = pll_params::measured($sformatf("i_int_a_%0d", c))
                         && pll_params::measured($sformatf("i_prop_a_%0d", c));
      i_int_code[c] = code_measured[c] ? pll_params::value($sformatf("i_int_a_%0d", c)) : 0.0;
      i_prop_code[c] = code_measured[c] ? pll_params::value($sformatf("i_prop_a_%0d", c)) : 0.0;
    end
    mismatch = pll_params::value("pump_mismatch");
    i_hold = pll_params::value("i_hold_a");
    i_int = 0.0;
    i_prop = 0.0;
  end

  // Sum the switched sources
  // UP and DN carry the mean current times (1 +- mismatch/2), so their difference is the mismatch.
  always @(up or dn or en or trim or iref_on) begin
    real unit_int, unit_prop;
    if (en === 1'b1 && iref_on === 1'b1 && !$isunknown(trim)) begin
      if (!code_measured[trim]) $fatal(1, "pump: the logic enabled trim code %0d, which was not measured", trim);
      unit_int = i_int_code[trim];
      unit_prop = i_prop_code[trim];
      i_int = ((up === 1'b1) ? unit_int * (1.0 + mismatch / 2.0) : 0.0)
            - ((dn === 1'b1) ? unit_int * (1.0 - mismatch / 2.0) : 0.0);
      i_prop = ((up === 1'b1) ? unit_prop * (1.0 + mismatch / 2.0) : 0.0)
             - ((dn === 1'b1) ? unit_prop * (1.0 - mismatch / 2.0) : 0.0);
    end else begin
      i_int = i_hold;
      i_prop = 0.0;
    end
  end

endmodule
