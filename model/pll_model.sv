// PLL model top level
`timescale 1s/1fs

module pll_model (
  input  logic       ref_clk,
  input  logic       rst_n,
  input  logic [3:0] reg_addr,
  input  logic [7:0] reg_wdata,
  input  logic       reg_we,
  output logic [7:0] reg_rdata,
  output logic       clk_out
);

  logic       fb, chk, win, winclr, up, dn;
  logic       bias_en, pump_en, gate_en, gate_hold, clip, iref_on;
  logic [1:0] preset, ratio;
  logic [4:0] trim;
  logic [3:0] band;
  logic       tap_div, tap_out, div4_out, clk_div;
  real        vref, vlo, vhi, vint, vprop, i_int, i_prop;

  // Control logic
  pll_ctrl u_ctrl (
    .clk_ref(ref_clk), .rst_n, .fb, .chk, .win,
    .reg_addr, .reg_wdata, .reg_we, .reg_rdata,
    .bias_en, .pump_en, .preset, .trim, .band, .ratio, .gate_en, .gate_hold, .clip, .winclr
  );

  // References and currents
  bias u_bias (.en(bias_en), .iref_on, .vref, .vlo, .vhi);

  // Phase detector, pumps and filter
  pfd u_pfd (.ref_clk, .fb, .winclr, .clip, .up, .dn, .win);
  pump u_pump (.up, .dn, .en(pump_en), .trim, .iref_on, .i_int, .i_prop);

  // The filter publishes its nodes at every ring edge, which is when the ring reads them.
  filter u_filter (.i_int, .i_prop, .vref, .vlo, .vhi, .preset, .sample(tap_div), .vint, .vprop);

  // Ring
  vco u_vco (.vint, .vprop, .vref, .band, .iref_on, .tap_div, .tap_out);

  // Feedback dividers
  div4 u_div4 (.in(tap_div), .out(div4_out));
  cml2cmos u_c2c (.in(div4_out), .out(clk_div));
  div678 u_div678 (.clk(clk_div), .ratio, .fb, .chk);

  // Fabric clock output
  outbuf u_out (.in(tap_out), .en(gate_en), .hold(gate_hold), .iref_on, .out(clk_out));

endmodule
