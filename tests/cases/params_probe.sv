// Parameter file probe
`timescale 1s/1fs

module params_probe;
  initial begin
    $display("band_hz_3 = %.6e", pll_params::value("band_hz_3"));
    $display("t_fb_delay_s = %.6e", pll_params::value("t_fb_delay_s"));
    $finish;
  end
endmodule
