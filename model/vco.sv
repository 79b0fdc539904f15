// Ring oscillator model
`timescale 1s/1fs

module vco (
  input  real        vint,
  input  real        vprop,
  input  real        vref,
  input  logic [3:0] band,
  input  logic       iref_on,
  output logic       tap_div,
  output logic       tap_out
);

  real band_hz [16];
  bit band_measured [16];
  real k_int, k_prop, curve;
  int k_band;
  real t_edge;
  logic phase;

  initial begin
    for (int b = 0; b < 16; b++) begin
      band_measured[b] = pll_params::measured($sformatf("band_hz_%0d", b));
      band_hz[b] = band_measured[b] ? pll_params::value($sformatf("band_hz_%0d", b)) : 0.0;
    end
    k_band = $rtoi(pll_params::value("k_band"));
    if (k_band < 0 || k_band > 15) $fatal(1, "vco: k_band %0d outside 0..15", k_band);
    if (!band_measured[k_band]) $fatal(1, "vco: k_band %0d was not measured", k_band);
    k_int = pll_params::value("k_int_hz_per_v");
    k_prop = pll_params::value("k_prop_hz_per_v");
    curve = pll_params::value("curve_hz_per_v2");
    phase = 0;
  end

  assign tap_div = phase;
  assign tap_out = phase;

  function automatic real frequency();
    real dv_int, dv_prop, f;
    if (iref_on !== 1'b1 || $isunknown(band)) return 0.0;
    if (!band_measured[band]) $fatal(1, "vco: the logic selected band %0d, which was not measured", band);
    dv_int = vint - vref;
    dv_prop = vprop - vref;
    f = band_hz[band] * (1.0 + (k_int * dv_int + curve * dv_int * dv_int + k_prop * dv_prop)
                               / band_hz[k_band]);
    return (f > 0.0) ? f : 0.0;
  endfunction

  // Step the ring half a period at a time
  // The frequency is read once an edge, at the node voltages of the previous edge. A ring with no
  // frequency waits for its inputs to change.
  initial begin
    real f;
    #0;
    t_edge = $realtime;
    forever begin
      f = frequency();
      if (f <= 0.0) begin
        @(vint or vprop or vref or band or iref_on);
        t_edge = $realtime;
      end else begin
        t_edge = t_edge + 0.5 / f;
        if (t_edge > $realtime) #(t_edge - $realtime);
        phase = ~phase;
      end
    end
  end

endmodule
