// Reset test of the control logic
`timescale 1ns/1ps

module reset_tb;

  logic       clk_ref, rst_n, fb, chk, win, reg_we;
  logic [3:0] reg_addr;
  logic [7:0] reg_wdata;

  logic [7:0] reg_rdata;
  logic       bias_en, pump_en, gate_en, gate_hold, clip, winclr;
  logic [1:0] preset, ratio;
  logic [4:0] trim;
  logic [3:0] band;

  logic [31:0] outputs, unknown;
  int samples;

  pll_ctrl dut (.*);

  assign outputs = {reg_rdata, bias_en, pump_en, preset, trim, band, ratio, gate_en, gate_hold, clip, winclr};

  // Mark every output bit that is x or z
  task automatic sample();
    for (int i = 0; i < $bits(outputs); i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown[i] = 1'b1;
    samples++;
  endtask

  initial begin
    unknown = '0;
    samples = 0;
    clk_ref = 0;
    fb = 0;
    chk = 0;
    win = 0;
    reg_we = 0;
    reg_addr = 0;
    reg_wdata = 0;

    // Reset with no clock running
    rst_n = 1'bx;
    #5 rst_n = 0;
    #5 sample();

    // Release and run the clocks
    #5 rst_n = 1;
    sample();
    fork
      forever #5 clk_ref = ~clk_ref;
      forever #4.7 fb = ~fb;
      forever #9.4 chk = ~chk;
    join_none
    repeat (200) #97 sample();
    for (int a = 0; a < 16; a++) begin
      @(negedge clk_ref);
      reg_addr = 4'(a);
      @(negedge clk_ref);
      sample();
    end

    $display("reset_tb: %0d samples", samples);
    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
