// Tristate phase detector model
`timescale 1s/1fs

module pfd (
  input  logic ref_clk,
  input  logic fb,
  input  logic winclr,
  output logic up,
  output logic dn,
  output logic win
);

  real t_overlap, t_window;
  real up_rise, dn_rise;
  logic resetting;

  initial begin
    t_overlap = pll_params::value("t_overlap_s");
    t_window = pll_params::value("t_window_s");
    up = 0;
    dn = 0;
    win = 0;
    resetting = 0;
  end

  // Set on the clock edges unless the reset is still active
  always @(posedge ref_clk) if (!resetting) begin
    up = 1;
    up_rise = $realtime;
  end

  always @(posedge fb) if (!resetting) begin
    dn = 1;
    dn_rise = $realtime;
  end

  // Clear both once they overlap for the reset delay
  always @(posedge up or posedge dn) if (up && dn && !resetting) begin
    resetting = 1;
    #(t_overlap);
    up = 0;
    dn = 0;
    resetting = 0;
  end

  // Flag a lone pulse longer than the window
  always @(posedge up) begin : lone_up
    real rise;
    rise = up_rise;
    #(t_window);
    if (up && !dn && up_rise == rise && !winclr) win = 1;
  end

  always @(posedge dn) begin : lone_dn
    real rise;
    rise = dn_rise;
    #(t_window);
    if (dn && !up && dn_rise == rise && !winclr) win = 1;
  end

  always @(winclr) if (winclr) win = 0;

endmodule
