// Bias model
`timescale 1s/1fs

module bias (
  input  logic en,
  output logic iref_on,
  output real  vref,
  output real  vlo,
  output real  vhi
);

  real vref_on, vlo_on, vhi_on, t_off, t_fall;

  initial begin
    vref_on = pll_params::value("vref_v");
    vlo_on = pll_params::value("vlo_v");
    vhi_on = pll_params::value("vhi_v");
    t_off = pll_params::value("t_bias_off_s");
    iref_on = 0;
    vref = 0.0;
    vlo = 0.0;
    vhi = 0.0;
  end

  task automatic drive(input logic on);
    iref_on = on;
    vref = on ? vref_on : 0.0;
    vlo = on ? vlo_on : 0.0;
    vhi = on ? vhi_on : 0.0;
  endtask

  // Turn on at once, and off only once en has stayed low for the off-delay
  always @(en) begin
    if (en === 1'b1) begin
      drive(1'b1);
    end else begin
      t_fall = $realtime;
      fork
        begin
          #(t_off);
          if (en !== 1'b1 && $realtime - t_fall >= 0.999 * t_off) drive(1'b0);
        end
      join_none
    end
  end

endmodule
