// Loop filter model
`timescale 1s/1fs

module filter (
  input  real        i_int,
  input  real        i_prop,
  input  real        vref,
  input  real        vlo,
  input  real        vhi,
  input  logic [1:0] preset,
  input  logic       sample,
  output real        vint,
  output real        vprop
);

  real r, c1, c2, r_preset, v_low, v_high;
  real state_int, state_prop, t_last;
  real drive_int, drive_prop, ref_level;
  logic [1:0] switch_state;

  initial begin
    r = pll_params::value("r_ohm");
    c1 = pll_params::value("c1_f");
    c2 = pll_params::value("c2_f");
    r_preset = pll_params::value("r_preset_ohm");
    v_low = pll_params::value("v_pump_low_v");
    v_high = pll_params::value("v_pump_high_v");
    if (v_low >= v_high) $fatal(1, "filter: pump range %g to %g V is empty", v_low, v_high);
    state_int = 0.0;
    state_prop = 0.0;
    drive_int = 0.0;
    drive_prop = 0.0;
    ref_level = 0.0;
    switch_state = 2'd0;
    t_last = 0.0;
    vint = 0.0;
    vprop = 0.0;
  end

  function automatic real preset_level(logic [1:0] code);
    case (code)
      2'd1: return vref;
      2'd2: return vlo;
      2'd3: return vhi;
      default: return 0.0;
    endcase
  endfunction

  // Advance both nodes to now with the drive of the last interval
  // vint integrates its current on C1, or relaxes through the preset switch, and vprop follows the
  // exact R||C2 step response towards vref, so no time step is involved.
  task automatic advance();
    real dt, target;
    dt = $realtime - t_last;
    if (dt > 0.0) begin
      if (switch_state != 2'd0) begin
        target = preset_level(switch_state) + drive_int * r_preset;
        state_int = target + (state_int - target) * $exp(-dt / (r_preset * c1));
      end else begin
        state_int = state_int + drive_int * dt / c1;
      end
      target = ref_level + drive_prop * r;
      state_prop = target + (state_prop - target) * $exp(-dt / (r * c2));

      // The pumps push neither node beyond their output range
      if (switch_state == 2'd0) begin
        state_int = (state_int < v_low) ? v_low : (state_int > v_high) ? v_high : state_int;
        state_prop = (state_prop < v_low) ? v_low : (state_prop > v_high) ? v_high : state_prop;
      end
    end
    t_last = $realtime;
  endtask

  always @(i_int or i_prop or vref or vlo or vhi or preset) begin
    advance();
    drive_int = i_int;
    drive_prop = i_prop;
    ref_level = vref;
    switch_state = $isunknown(preset) ? 2'd0 : preset;
    vint <= state_int;
    vprop <= state_prop;
  end

  // Publish the nodes at every ring edge
  always @(sample) begin
    advance();
    vint <= state_int;
    vprop <= state_prop;
  end

endmodule
