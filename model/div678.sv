// Divide-by-6/7/8 and check divider model
`timescale 1s/1fs

module div678 (
  input  logic       clk,
  input  logic [1:0] ratio,
  output logic       fb,
  output logic       chk
);

  real t_delay;
  int count, modulus, check_count;

  initial begin
    t_delay = pll_params::value("t_fb_delay_s");
    count = 0;
    modulus = 8;
    check_count = 0;
    fb = 0;
    chk = 0;
  end

  function automatic int modulus_of(logic [1:0] code);
    case (code)
      2'd0: return 6;
      2'd1: return 7;
      default: return 8;
    endcase
  endfunction

  // Count the modulus and take a new ratio at the cycle boundary
  // The whole delay from the ring edge to fb sits here.
  always @(posedge clk) begin
    if (count == 0) modulus = modulus_of(ratio);
    fb <= #(t_delay) (count < (modulus + 1) / 2);
    count = (count + 1 >= modulus) ? 0 : count + 1;
  end

  // Fixed /8 check clock
  always @(posedge clk) begin
    chk <= #(t_delay) (check_count < 4);
    check_count = (check_count + 1) % 8;
  end

endmodule
