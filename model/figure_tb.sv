// Cold start and holdover figures
`timescale 1s/1fs

module figure_tb;

  localparam real LOCK_LIMIT_S = 60e-6;
  localparam real HOLDOVER_S = 50e-6;

  logic       ref_clk, ref_base, glitch, rst_n, reg_we, clk_out;
  logic [3:0] reg_addr;
  logic [7:0] reg_wdata, reg_rdata;
  logic       ref_running, holdover, runt_window;

  real f_ref, t_release, t_locked, t_last_ref, f_locked;
  real t_rise, f_cycle, rise_max, dev_max, runt_rise;
  int  ratio_n, code;

  pll_model dut (.ref_clk, .rst_n, .reg_addr, .reg_wdata, .reg_we, .reg_rdata, .clk_out);

  // Reference, stopped low after its last rising edge, with a runt laid over it
  assign ref_clk = ref_base ^ glitch;

  initial begin
    ref_base = 0;
    glitch = 0;
    ref_running = 1;
    holdover = 0;
    runt_window = 0;
    f_ref = pll_params::value("f_ref_hz");
    if (f_ref <= 0.0) $fatal(1, "figure_tb: f_ref_hz %g is not positive", f_ref);
    forever begin
      #(0.5 / f_ref);
      if (ref_running) begin
        ref_base = ~ref_base;
        if (ref_base) t_last_ref = $realtime;
      end
    end
  end

  // One runt a given time after a rising edge, then wait for the relock
  task automatic runt(input real position, input real width);
    @(posedge ref_base);
    runt_window = 1;
    #(position);
    glitch = 1;
    #(width);
    glitch = 0;
    wait (dut.u_ctrl.locked !== 1'b1);
    wait (dut.u_ctrl.locked === 1'b1);
    runt_window = 0;
    #2e-6;
  endtask

  // Measure each output cycle
  always @(posedge clk_out) begin
    if (t_rise > 0.0) begin
      f_cycle = 1.0 / ($realtime - t_rise);
      if (runt_window && f_cycle / f_locked - 1.0 > runt_rise) runt_rise = f_cycle / f_locked - 1.0;
      if (holdover && $realtime - t_last_ref <= HOLDOVER_S) begin
        if (f_cycle / f_locked - 1.0 > rise_max) rise_max = f_cycle / f_locked - 1.0;
        if ($realtime - t_last_ref >= 200e-9 && $realtime - t_last_ref <= 10.2e-6
            && $abs(f_cycle / f_locked - 1.0) > dev_max)
          dev_max = $abs(f_cycle / f_locked - 1.0);
      end
    end
    t_rise = $realtime;
  end

  task automatic write_register(input logic [3:0] addr, input logic [7:0] data);
    @(negedge ref_clk);
    reg_addr = addr;
    reg_wdata = data;
    reg_we = 1;
    @(negedge ref_clk);
    reg_we = 0;
  endtask

  initial begin
    int edges;
    real t_first;

    if (!$value$plusargs("ratio=%d", ratio_n)) $fatal(1, "figure_tb: no +ratio=N given");
    if (ratio_n != 24 && ratio_n != 28 && ratio_n != 32)
      $fatal(1, "figure_tb: ratio %0d is not 24, 28 or 32", ratio_n);
    code = ratio_n / 4 - 6;
    t_rise = 0.0;
    rise_max = -1.0;
    dev_max = 0.0;
    runt_rise = -1.0;
    reg_addr = 0;
    reg_wdata = 0;
    reg_we = 0;

    // Release reset and enable at the chosen ratio
    rst_n = 0;
    #100e-9;
    rst_n = 1;
    t_release = $realtime;
    write_register(4'd0, 8'(1 | (code << 1)));

    // Wait for lock
    fork
      begin
        wait (dut.u_ctrl.locked === 1'b1);
      end
      begin
        #(LOCK_LIMIT_S);
      end
    join_any
    disable fork;
    if (dut.u_ctrl.locked !== 1'b1)
      $fatal(1, "figure_tb: no lock within %g us (state %0d, cal_fail %0d)",
             LOCK_LIMIT_S * 1e6, dut.u_ctrl.state, dut.u_ctrl.cal_fail);
    t_locked = $realtime;

    // Locked frequency over 200 reference cycles, 2 us after lock
    #2e-6;
    @(posedge ref_clk);
    @(posedge clk_out);
    t_first = $realtime;
    edges = 0;
    while (dut.u_ctrl.locked === 1'b1 && $realtime - t_first < 200.0 / f_ref) begin
      @(posedge clk_out);
      edges++;
    end
    if (dut.u_ctrl.locked !== 1'b1) $fatal(1, "figure_tb: lock lost before the holdover");
    f_locked = edges / ($realtime - t_first);

    // Runts 7 ns and 2 ns after an edge, each followed by its relock
    fork
      begin
        runt(7e-9, 1e-9);
        runt(2e-9, 2e-9);
      end
      begin
        #(2 * LOCK_LIMIT_S);
        $fatal(1, "figure_tb: no relock after a runt within %g us", 2 * LOCK_LIMIT_S * 1e6);
      end
    join_any
    disable fork;
    if (runt_rise <= -1.0) $fatal(1, "figure_tb: no output cycle after a runt");

    // Stop the reference after a rising edge and run the holdover
    @(posedge ref_clk);
    holdover = 1;
    @(negedge ref_clk);
    ref_running = 0;
    #(HOLDOVER_S);
    if (dut.pump_en !== 1'b0) $fatal(1, "figure_tb: pumps still on after the reference stopped");
    if (rise_max <= -1.0) $fatal(1, "figure_tb: no output cycle in the holdover");

    $display("lock_time_us = %.4f", (t_locked - t_release) * 1e6);
    $display("band = %0d", dut.u_ctrl.band);
    $display("trim = %0d", dut.u_ctrl.trim);
    $display("cal_fail = %0d", dut.u_ctrl.cal_fail);
    $display("gain_count = %0d", $signed(dut.u_ctrl.gain_diff));
    $display("holdover_rise_pct = %.5f", rise_max * 100.0);
    $display("holdover_dev_pct = %.5f", dev_max * 100.0);
    $display("locked_freq_hz = %.6e", f_locked);
    $display("runt_rise_pct = %.5f", runt_rise * 100.0);
    $finish;
  end

endmodule
