// Tristate phase detector model
`timescale 1s/1fs

module pfd (
  input  logic ref_clk,
  input  logic fb,
  input  logic winclr,
  input  logic clip,
  output logic up,
  output logic dn,
  output logic win
);

  real t_overlap, t_window, t_clip;
  real up_rise, dn_rise;
  logic resetting;

  initial begin
    t_overlap = pll_params::value("t_overlap_s");
    t_window = pll_params::value("t_window_s");
    t_clip = pll_params::value("t_clip_s");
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

  // End a lone pulse after the clip time while clip is high, and flag it
  always @(posedge up) if (!dn) begin : clip_up
    real rise;
    rise = up_rise;
    #(t_clip);
    if (clip === 1'b1 && up && !dn && up_rise == rise && !resetting) begin
      up = 0;
      if (!winclr) win = 1;
    end
  end

  always @(posedge dn) if (!up) begin : clip_dn
    real rise;
    rise = dn_rise;
    #(t_clip);
    if (clip === 1'b1 && dn && !up && dn_rise == rise && !resetting) begin
      dn = 0;
      if (!winclr) win = 1;
    end
  end

  always @(winclr) if (winclr) win = 0;

endmodule
