// Logic testbench around the model
`timescale 1s/1fs

module logic_tb;

  localparam real LOCK_LIMIT_S = 30e-6;

  // Output rules: pulses against the locked period, cycles against the locked frequency
  localparam real PULSE_MIN = 0.4;
  localparam real CYCLE_RISE_MAX = 0.005;

  // A closed gate passes nothing once en = 0 has had a few ring cycles to reach the latch
  localparam real GATE_CLOSE_S = 5e-9;

  logic       ref_clk, ref_base, skip, glitch, rst_n, reg_we, clk_out;
  logic [3:0] reg_addr;
  logic [7:0] reg_wdata, reg_rdata;
  logic       ref_running, stop_request;

  string case_name;
  int    errors;
  real   f_ref, f_nominal, t_release, t_locked, t_last_ref, t_trip;
  real   t_gate_close, t_ratio_change;
  real   out_rise, out_fall, f_holdover_max, pulse_min, cycle_rise;
  int    locks, running_trips, band_searches, closed_pulses;
  bit    judge_cycles;

  pll_model dut (.ref_clk, .rst_n, .reg_addr, .reg_wdata, .reg_we, .reg_rdata, .clk_out);

  // Report a failed check
  task automatic check(input bit condition, input string what);
    if (!condition) begin
      errors++;
      $display("check failed: %s: %s at %.3f us", case_name, what, $realtime * 1e6);
    end
  endtask

  // Reference, which stops low after a rising edge and restarts at any phase, with missing
  // edges and runts laid over it
  assign ref_clk = (ref_base & ~skip) ^ glitch;

  initial begin
    ref_base = 0;
    skip = 0;
    glitch = 0;
    ref_running = 0;
    stop_request = 0;
    f_nominal = pll_params::value("f_ref_hz");
    f_ref = f_nominal;
    forever begin
      wait (ref_running);
      #(0.5 / f_ref);
      if (!ref_base && stop_request) begin
        ref_running = 0;
      end else begin
        ref_base = ~ref_base;
        if (ref_base && !skip) t_last_ref = $realtime;
      end
    end
  end

  task automatic stop_reference();
    @(posedge ref_base);
    stop_request = 1;
    wait (!ref_running);
    stop_request = 0;
  endtask

  // Leave out a number of rising edges
  task automatic skip_edges(input int count);
    @(negedge ref_base);
    skip = 1;
    repeat (count) @(negedge ref_base);
    skip = 0;
  endtask

  // One extra pulse a given time after a rising edge: high in the low half, low in the high half
  task automatic runt(input real position, input real width);
    @(posedge ref_base);
    #(position);
    glitch = 1;
    #(width);
    glitch = 0;
  endtask

  task automatic start_reference(input real delay);
    #(delay);
    ref_running = 1;
  endtask

  // Rules that hold in every case

  // Pumps only start with the gate closed
  always @(posedge dut.pump_en) check(dut.gate_en === 1'b0, "pumps turned on with the gate open");

  // The divider ratio only changes with the gate closed
  always @(dut.ratio) if ($realtime > 0.0) begin
    t_ratio_change = $realtime;
    check(dut.gate_en === 1'b0, "ratio changed with the gate open");
  end

  // Both preset lines stay low while the gate is open
  always @(dut.preset or dut.gate_en)
    if (dut.gate_en === 1'b1) check(dut.preset === 2'd0, "preset driven with the gate open");

  // The gate is closed at the output before the bias goes, and the hold is on while it is gone
  always @(negedge dut.u_bias.iref_on) if ($realtime > 0.0) begin
    check(dut.u_out.gate === 1'b0, "bias lost with the gate open at the output");
    check(dut.gate_hold === 1'b1, "bias lost with the gate hold low");
  end

  // The monitor is armed before the gate opens and trips only without a reference
  always @(posedge dut.gate_en) begin
    check(dut.u_ctrl.u_monitor.arm_fb === 1'b1, "gate opened before the monitor was armed");
    check(dut.u_ctrl.locked === 1'b1 || dut.u_ctrl.state == 4'd7, "gate opened without lock");
    locks++;
  end

  always @(dut.u_ctrl.state) if (dut.u_ctrl.state == 4'd2) band_searches++;

  always @(negedge dut.gate_en) if ($realtime > 0.0) t_gate_close = $realtime;

  always @(negedge dut.u_ctrl.arm) if ($realtime > 0.0)
    check(dut.gate_en === 1'b0, "monitor disarmed with the gate open");

  always @(posedge dut.u_ctrl.trip) begin
    t_trip = $realtime;
    if (ref_running) running_trips++;
  end

  // Judge every output edge against the locked period of the ratio in use
  function automatic real locked_period();
    return 1.0 / (ratio_of(dut.u_ctrl.ratio_used) * f_nominal);
  endfunction

  always @(clk_out) begin
    real period, width;
    period = locked_period();
    if (clk_out !== 1'b0 && clk_out !== 1'b1) begin
      check(0, "output unknown");
    end else if (clk_out) begin
      if (out_fall > 0.0) begin
        width = $realtime - out_fall;
        if (width / period < pulse_min) pulse_min = width / period;
        check(width >= PULSE_MIN * period,
              $sformatf("low pulse of %.1f%% of the locked period", 100.0 * width / period));
      end
      if (out_rise > 0.0) begin
        width = $realtime - out_rise;
        if (judge_cycles && period / width - 1.0 > cycle_rise) cycle_rise = period / width - 1.0;
        check(!judge_cycles || period / width - 1.0 <= CYCLE_RISE_MAX,
              $sformatf("cycle %+.3f%% from the locked frequency", 100.0 * (period / width - 1.0)));
        if (!ref_running && 1.0 / width > f_holdover_max) f_holdover_max = 1.0 / width;
      end
      if (dut.gate_en !== 1'b1 && $realtime - t_gate_close > GATE_CLOSE_S) begin
        closed_pulses++;
        check(0, "output pulse with the gate closed");
      end
      out_rise = $realtime;
    end else begin
      if (out_rise > 0.0) begin
        width = $realtime - out_rise;
        if (width / period < pulse_min) pulse_min = width / period;
        check(width >= PULSE_MIN * period,
              $sformatf("high pulse of %.1f%% of the locked period", 100.0 * width / period));
      end
      out_fall = $realtime;
    end
  end

  // Stop a case that runs too long in model time
  initial begin
    #250e-6;
    check(0, "case still running after 250 us");
    $display("case %s fail (%0d failed checks)", case_name, errors);
    $finish;
  end

  // Register port
  task automatic write_register(input logic [3:0] addr, input logic [7:0] data);
    @(negedge ref_clk);
    reg_addr = addr;
    reg_wdata = data;
    reg_we = 1;
    @(negedge ref_clk);
    reg_we = 0;
  endtask

  task automatic read_register(input logic [3:0] addr, output logic [7:0] data);
    @(negedge ref_clk);
    reg_addr = addr;
    reg_we = 0;
    @(negedge ref_clk);
    data = reg_rdata;
  endtask

  function automatic int ratio_of(input int code);
    return (code == 0) ? 24 : (code == 1) ? 28 : 32;
  endfunction

  function automatic int code_of(input string name);
    return name.substr(name.len() - 2, name.len() - 1) == "24" ? 0
         : name.substr(name.len() - 2, name.len() - 1) == "28" ? 1 : 2;
  endfunction

  // Cold start from reset at one ratio code
  task automatic cold_start(input int code);
    rst_n = 0;
    start_reference(3e-9);
    #100e-9;
    rst_n = 1;
    t_release = $realtime;
    write_register(4'd0, 8'(1 | (code << 1)));
  endtask

  task automatic wait_lock(input real limit, output bit locked);
    real start;
    start = $realtime;
    while (dut.u_ctrl.locked !== 1'b1 && $realtime - start < limit) #10e-9;
    locked = (dut.u_ctrl.locked === 1'b1);
    t_locked = $realtime;
  endtask

  // A band search starts with the reference check
  task automatic wait_band_search(input real limit);
    real start;
    start = $realtime;
    while (dut.u_ctrl.state != 4'd10 && dut.u_ctrl.state != 4'd2 && $realtime - start < limit) #10e-9;
    check(dut.u_ctrl.state == 4'd10 || dut.u_ctrl.state == 4'd2, "no band search");
  endtask

  task automatic wait_unlocked(input real limit, output bit unlocked);
    real start;
    start = $realtime;
    while (dut.u_ctrl.locked === 1'b1 && $realtime - start < limit) #10e-9;
    unlocked = (dut.u_ctrl.locked !== 1'b1);
  endtask

  // Mean output frequency over a number of reference cycles
  task automatic output_frequency(input int cycles, output real f);
    real t_first;
    int edges;
    @(posedge clk_out);
    t_first = $realtime;
    edges = 0;
    while ($realtime - t_first < cycles / f_ref) begin
      @(posedge clk_out);
      edges++;
    end
    f = edges / ($realtime - t_first);
  endtask

  // Loop gain after trim against the nominal design (code 8, band 4, N = 32)
  function automatic real residual_gain(input real k_nominal, input int ratio_n);
    real k_band;
    k_band = dut.u_vco.k_int * dut.u_vco.band_hz[dut.band] / dut.u_vco.band_hz[dut.u_vco.k_band];
    return (dut.u_pump.i_int_code[dut.trim] / dut.u_pump.i_int_code[8]) * (k_band / k_nominal)
           * (32.0 / ratio_n);
  endfunction

  // Lock and check the output at one ratio
  task automatic lock_and_check(input int code, input string what);
    bit locked;
    real f;
    wait_lock(LOCK_LIMIT_S, locked);
    check(locked, {what, ": no lock within 30 us"});
    if (locked) begin
      output_frequency(100, f);
      check($abs(f / (ratio_of(code) * f_ref) - 1.0) < 1e-4,
            $sformatf("%s: output at %.6e Hz, not %0d times the reference", what, f, ratio_of(code)));
      check(dut.vint > 0.25 && dut.vint < 0.55, $sformatf("%s: vint %.3f V outside 0.25 to 0.55 V",
                                                          what, dut.vint));
      check(dut.u_ctrl.cal_fail === 1'b0, {what, ": cal_fail set"});
    end
  endtask

  // Mean phase error at the detector inputs, fb minus reference
  task automatic phase_error(input int cycles, output real mean);
    real sum, t_ref_edge;
    sum = 0.0;
    repeat (cycles) begin
      @(posedge ref_clk);
      t_ref_edge = $realtime;
      @(posedge dut.fb);
      if ($realtime - t_ref_edge > 0.5 / f_ref) sum = sum + ($realtime - t_ref_edge - 1.0 / f_ref);
      else sum = sum + ($realtime - t_ref_edge);
    end
    mean = sum / cycles;
  endtask

  initial begin
    bit locked, unlocked;
    real f, k_nominal, lead, t_missing, ratio_scale, target;
    logic [7:0] value;
    int code, phase_step, band_before, searches, runts;
    real positions [5];
    real widths [4];

    errors = 0;
    locks = 0;
    running_trips = 0;
    band_searches = 0;
    t_trip = 0.0;
    t_gate_close = 0.0;
    t_ratio_change = 0.0;
    out_rise = 0.0;
    out_fall = 0.0;
    f_holdover_max = 0.0;
    pulse_min = 1e9;
    cycle_rise = -1.0;
    closed_pulses = 0;
    judge_cycles = 1;
    reg_addr = 0;
    reg_wdata = 0;
    reg_we = 0;
    rst_n = 0;
    if (!$value$plusargs("case=%s", case_name)) $fatal(1, "logic_tb: no +case=NAME given");
    #1e-12;
    k_nominal = dut.u_vco.k_int;

    if (case_name == "cold_24" || case_name == "cold_28" || case_name == "cold_32") begin
      code = (case_name == "cold_24") ? 0 : (case_name == "cold_28") ? 1 : 2;
      cold_start(code);
      lock_and_check(code, "cold start");
      $display("%s: lock after %.3f us", case_name, (t_locked - t_release) * 1e6);
      $display("%s: residual loop gain %.3f", case_name, residual_gain(k_nominal, ratio_of(code)));
    end else if (case_name == "ratio_change") begin
      cold_start(2);
      lock_and_check(2, "first lock at N = 32");
      write_register(4'd0, 8'h01);
      wait_unlocked(2e-6, unlocked);
      check(unlocked, "lock kept after the ratio change");
      wait_band_search(2e-6);
      check(dut.gate_en === 1'b0, "band search with the gate open");
      lock_and_check(0, "relock at N = 24");
      check(t_ratio_change > t_gate_close && t_gate_close > 0.0, "ratio changed before the gate closed");
      check(dut.gate_en === 1'b1, "gate closed after relock");
    end else if (case_name == "reference_loss") begin
      cold_start(2);
      lock_and_check(2, "lock before the loss");
      #2e-6;
      output_frequency(100, f);
      stop_reference();
      t_missing = t_last_ref + 1.0 / f_ref;
      #20e-6;
      check(t_trip > 0.0 && t_trip - t_missing <= 1.0 / f_ref,
            $sformatf("monitor tripped %.2f ns after the missing edge", (t_trip - t_missing) * 1e9));
      check(dut.pump_en === 1'b0, "pumps on in holdover");
      check(dut.gate_en === 1'b1, "gate closed in holdover");
      check(f_holdover_max > 0.0 && f_holdover_max <= f * 1.005,
            $sformatf("output reached %.4f%% of its locked frequency in holdover",
                      100.0 * f_holdover_max / f));
      $display("%s: fastest holdover cycle %+.4f%%", case_name, 100.0 * (f_holdover_max / f - 1.0));
      searches = band_searches;
      start_reference(3.7e-9);
      wait_unlocked(2e-6, unlocked);
      check(dut.gate_en === 1'b0, "gate open after the reference returned");
      lock_and_check(2, "relock after the return");
      check(dut.u_ctrl.ref_lost === 1'b0, "ref_lost still set after relock");
      check(band_searches == searches, "band search after the reference returned");
    end else if (case_name == "dead_ring") begin
      for (int b = 0; b < 16; b++) dut.u_vco.band_hz[b] = 0.0;
      cold_start(2);
      #40e-6;
      check(dut.u_ctrl.cal_fail === 1'b1, "cal_fail not set with a dead ring");
      check(locks == 0 && dut.gate_en === 1'b0, "gate opened with a dead ring");
      read_register(4'd3, value);
      check(value[2] === 1'b1 && value[0] === 1'b0, $sformatf("STATUS reads %02h", value));
    end else if (case_name == "gain_clamp_high" || case_name == "gain_clamp_low") begin
      ratio_scale = (case_name == "gain_clamp_high") ? 0.3 : 4.0;
      dut.u_vco.k_int = dut.u_vco.k_int * ratio_scale;
      dut.u_vco.k_prop = dut.u_vco.k_prop * ratio_scale;
      cold_start(2);
      #40e-6;
      $display("%s: gain count %0d", case_name, $signed(dut.u_ctrl.gain_diff));
      check(dut.u_ctrl.cal_fail === 1'b1, "cal_fail not set with a clamped trim");
      check(dut.trim == ((ratio_scale < 1.0) ? 5'd31 : 5'd0), $sformatf("trim %0d", dut.trim));
      check(locks == 0 && dut.gate_en === 1'b0, "gate opened with a clamped trim");
    end else if (case_name == "band_edge") begin
      // Put the 3.2 GHz target 1% above band 4 and 4% below band 3
      dut.u_vco.band_hz[3] = 3.2e9 * 1.04;
      dut.u_vco.band_hz[4] = 3.2e9 * 0.99;
      cold_start(2);
      lock_and_check(2, "band edge");
      check(dut.band == 4'd4, $sformatf("band %0d kept, not the nearer band 4", dut.band));
    end else if (case_name == "wrong_modulus") begin
      // div678 counts /8 while the logic asks for /7
      force dut.u_div678.ratio = 2'd2;
      cold_start(1);
      #60e-6;
      check(locks == 0 && dut.gate_en === 1'b0, "lock declared with a wrong divider modulus");
      check(dut.u_ctrl.locked === 1'b0, "locked set with a wrong divider modulus");
    end else if (case_name == "registers") begin
      cold_start(2);
      read_register(4'd0, value);
      check(value == 8'h05, $sformatf("CTRL reads %02h, not 05", value));
      write_register(4'd1, 8'hf3);
      write_register(4'd2, 8'hea);
      read_register(4'd1, value);
      check(value == 8'h03, $sformatf("BAND_OVR reads %02h, not 03", value));
      read_register(4'd2, value);
      check(value == 8'h0a, $sformatf("TRIM_OVR reads %02h, not 0a", value));
      write_register(4'd4, 8'h0f);
      write_register(4'd5, 8'h1f);
      read_register(4'd6, value);
      check(value == 8'h00, $sformatf("address 6 reads %02h", value));

      // Lock on both overrides
      write_register(4'd1, 8'h04);
      write_register(4'd2, 8'h0b);
      write_register(4'd0, 8'h1d);
      lock_and_check(2, "lock on the overrides");
      read_register(4'd4, value);
      check(value == 8'h04, $sformatf("BAND reads %02h, not 04", value));
      read_register(4'd5, value);
      check(value == 8'h0b, $sformatf("TRIM reads %02h, not 0b", value));
      read_register(4'd3, value);
      check(value == {4'd7, 4'b0001}, $sformatf("STATUS reads %02h, not 71", value));
      read_register(4'd0, value);
      check(value == 8'h1d, $sformatf("CTRL reads %02h, not 1d", value));

      // Disable
      write_register(4'd0, 8'h1c);
      #1e-6;
      read_register(4'd3, value);
      check(value == 8'h00 && dut.gate_en === 1'b0 && dut.bias_en === 1'b0,
            $sformatf("STATUS reads %02h after disable", value));
    end else if (case_name == "loss_of_lock") begin
      cold_start(2);
      lock_and_check(2, "first lock");
      #2e-6;
      // Knock vint down by 0.1 V.  The band still counts on target at vref, so it is kept.
      band_before = dut.band;
      searches = band_searches;
      dut.u_filter.state_int = dut.u_filter.state_int - 0.1;
      wait_unlocked(2e-6, unlocked);
      check(unlocked, "lock kept after a 0.1 V step on vint");
      check(dut.gate_en === 1'b0, "gate open after loss of lock");
      lock_and_check(2, "relock");
      check(dut.band == band_before && band_searches == searches, "band search after a step on vint");
    end else if (case_name == "gain_half" || case_name == "gain_double") begin
      ratio_scale = (case_name == "gain_half") ? 0.5 : 2.0;
      dut.u_vco.k_int = dut.u_vco.k_int * ratio_scale;
      dut.u_vco.k_prop = dut.u_vco.k_prop * ratio_scale;
      cold_start(2);
      lock_and_check(2, "scaled ring gain");
      f = residual_gain(k_nominal, 32);
      $display("%s: residual loop gain %.3f, trim %0d, gain count %0d", case_name, f, dut.trim,
               $signed(dut.u_ctrl.gain_diff));
      check(f > 0.8 && f < 1.25, $sformatf("residual loop gain %.3f outside 0.8 to 1.25", f));
    end else if (case_name == "phase_lead" || case_name == "phase_lag") begin
      // Unbalance the pumps so that the loop settles with a steady 2 ns error
      target = (case_name == "phase_lead") ? 2e-9 : -2e-9;
      f = (2e-9 + dut.u_pfd.t_overlap) / dut.u_pfd.t_overlap;
      dut.u_pump.mismatch = (target > 0.0) ? 2.0 * (1.0 - f) / (1.0 + f) : 2.0 * (f - 1.0) / (f + 1.0);
      cold_start(2);
      #25e-6;
      phase_error(64, lead);
      $display("%s: steady phase error %.3f ns", case_name, lead * 1e9);
      check($abs(lead - target) < 0.3e-9, $sformatf("steady error %.3f ns, not %.1f ns",
                                                    lead * 1e9, target * 1e9));
      #20e-6;
      check(locks == 0 && dut.u_ctrl.locked === 1'b0, "lock declared with a 2 ns phase error");
    end else if (case_name == "monitor_phase") begin
      // Start the dividers at one of eight states, which moves fb across the whole period
      if (!$value$plusargs("phase=%d", phase_step)) $fatal(1, "logic_tb: no +phase=K given");
      dut.u_div678.count = phase_step % 8;
      dut.u_div678.check_count = (3 * phase_step) % 8;
      dut.u_div4.half = phase_step[0];
      cold_start(2);
      lock_and_check(2, "lock");
      #10e-6;
      check(t_trip == 0.0 && dut.u_ctrl.trip === 1'b0, "monitor tripped in pull-in or lock");
      check(dut.u_ctrl.locked === 1'b1, "lock lost");
    end else if (case_name == "band_drift_slow" || case_name == "band_drift_fast") begin
      ratio_scale = (case_name == "band_drift_slow") ? 0.9 : 1.1;
      cold_start(2);
      lock_and_check(2, "first lock");
      band_before = dut.band;
      #2e-6;
      // Shift every band by 10%, as a large temperature step would.  The step itself moves the
      // output 10% at once, so cycles are not judged until the gate has closed.
      judge_cycles = 0;
      for (int b = 0; b < 16; b++) dut.u_vco.band_hz[b] = dut.u_vco.band_hz[b] * ratio_scale;
      wait_unlocked(3e-6, unlocked);
      judge_cycles = 1;
      check(unlocked, "lock kept after a 10% band shift");
      check(dut.gate_en === 1'b0, "gate open after the shift");
      wait_band_search(5e-6);
      lock_and_check(2, "relock after the shift");
      check(dut.band != band_before, $sformatf("band %0d kept after the shift", dut.band));
      $display("%s: band %0d before the shift, %0d after, vint %.3f V", case_name, band_before, dut.band,
               dut.vint);
    end else if (case_name == "reset_locked_24" || case_name == "reset_locked_28"
                 || case_name == "reset_locked_32") begin
      code = code_of(case_name);
      cold_start(code);
      lock_and_check(code, "first lock");
      #2e-6;
      // A 100 ns reset while locked, then enable again
      rst_n = 0;
      #100e-9;
      check(dut.gate_en === 1'b0 && dut.gate_hold === 1'b1 && dut.bias_en === 1'b0,
            "gate, hold or bias not reset");
      rst_n = 1;
      write_register(4'd0, 8'(1 | (code << 1)));
      lock_and_check(code, "relock after the reset");
    end else if (case_name == "reset_holdover") begin
      cold_start(2);
      lock_and_check(2, "first lock");
      #2e-6;
      stop_reference();
      #1e-6;
      // Reset with no reference, so that only the bias cell's delay orders the gate and the bias
      rst_n = 0;
      #100e-9;
      rst_n = 1;
      #1e-6;
      start_reference(2.1e-9);
      write_register(4'd0, 8'h05);
      lock_and_check(2, "relock after the reset");
    end else if (case_name == "runt_24" || case_name == "runt_28" || case_name == "runt_32") begin
      code = code_of(case_name);
      cold_start(code);
      lock_and_check(code, "first lock");
      searches = band_searches;
      positions = '{1e-9, 2e-9, 5.5e-9, 7e-9, 8.5e-9};
      widths = '{0.5e-9, 1e-9, 2e-9, 3e-9};
      runts = 0;
      foreach (positions[p]) foreach (widths[w]) begin
        // Keep each runt clear of the reference's own edges
        if ((positions[p] < 0.5 / f_ref && positions[p] + widths[w] < 0.5 / f_ref - 0.2e-9)
            || (positions[p] > 0.5 / f_ref && positions[p] + widths[w] < 1.0 / f_ref - 0.2e-9)) begin
          #2e-6;
          runt(positions[p], widths[w]);
          runts++;
          wait_unlocked(1e-6, unlocked);
          wait_lock(10e-6, locked);
          check(locked, $sformatf("no relock within 10 us after a %.1f ns runt %.1f ns after an edge",
                                  widths[w] * 1e9, positions[p] * 1e9));
        end
      end
      check(band_searches == searches, "band search after a runt");
      $display("%s: %0d runts", case_name, runts);
    end else if (case_name == "ref_50_24" || case_name == "ref_50_28" || case_name == "ref_50_32"
                 || case_name == "ref_200_24" || case_name == "ref_200_28" || case_name == "ref_200_32") begin
      code = code_of(case_name);
      f_ref = (case_name.substr(4, 5) == "50") ? 50e6 : 200e6;
      cold_start(code);
      #40e-6;
      check(locks == 0 && dut.gate_en === 1'b0, "lock declared on a wrong reference");
      read_register(4'd3, value);
      check(value[3] === 1'b1 && value[0] === 1'b0, $sformatf("STATUS reads %02h", value));
      $display("%s: check count %0d, STATUS %02h", case_name, dut.u_ctrl.check_last, value);
      // Mend the reference and lock
      stop_reference();
      f_ref = f_nominal;
      start_reference(3e-9);
      lock_and_check(code, "lock after the reference is mended");
    end else if (case_name == "ratio_3_over_2") begin
      cold_start(2);
      lock_and_check(2, "first lock at N = 32");
      searches = band_searches;
      t_gate_close = 0.0;
      write_register(4'd0, 8'h07);
      #10e-6;
      write_register(4'd0, 8'h05);
      #10e-6;
      check(t_gate_close == 0.0 && dut.gate_en === 1'b1, "gate closed by a write of the same N");
      check(band_searches == searches, "band search after a write of the same N");
    end else if (case_name == "missing_2_24" || case_name == "missing_2_28" || case_name == "missing_2_32") begin
      code = code_of(case_name);
      cold_start(code);
      lock_and_check(code, "first lock");
      searches = band_searches;
      #2e-6;
      t_missing = $realtime;
      skip_edges(2);
      wait_unlocked(1e-6, unlocked);
      wait_lock(10e-6, locked);
      check(locked, "no relock within 10 us after two missing edges");
      check(band_searches == searches, "band search after two missing edges");
      $display("%s: relock %.2f us after the first missing edge", case_name, (t_locked - t_missing) * 1e6);
    end else if (case_name == "bias_settling") begin
      // The ring starts at 60% of its speed and settles with a 1.5 us time constant from the enable,
      // as a filtered tail bias would without its bypass
      real final_hz [16];
      foreach (final_hz[b]) final_hz[b] = dut.u_vco.band_hz[b];
      cold_start(2);
      fork
        begin
          real t_enable;
          t_enable = $realtime;
          while ($realtime - t_enable < 20e-6) begin
            foreach (final_hz[b])
              dut.u_vco.band_hz[b] = final_hz[b] * (1.0 - 0.4 * $exp(-($realtime - t_enable) / 1.5e-6));
            #20e-9;
          end
          foreach (final_hz[b]) dut.u_vco.band_hz[b] = final_hz[b];
        end
      join_none
      wait (dut.u_ctrl.state == 4'd2);
      $display("%s: band search after %0d check counts", case_name, dut.u_ctrl.check_tries);
      check(dut.u_ctrl.check_tries > 2, "band search started before the counts had settled");
      wait_lock(40e-6, locked);
      check(locked, "no lock within 40 us");
      f = residual_gain(k_nominal, 32);
      $display("%s: residual loop gain %.3f, trim %0d", case_name, f, dut.trim);
      check(f > 0.8 && f < 1.25, $sformatf("residual loop gain %.3f outside 0.8 to 1.25", f));
    end else begin
      $fatal(1, "logic_tb: unknown case %s", case_name);
    end

    // Only a slip of the loop, a missing edge or a runt may trip the monitor with the reference running
    if (case_name != "loss_of_lock" && case_name != "band_drift_slow" && case_name != "band_drift_fast"
        && case_name.substr(0, 3) != "runt" && case_name.substr(0, 6) != "missing")
      check(running_trips == 0, "monitor tripped with the reference running");

    if (pulse_min < 1e8)
      $display("%s: shortest output pulse %.1f%% of the locked period, fastest cycle %+.4f%%", case_name,
               100.0 * pulse_min, 100.0 * cycle_rise);

    $display("case %s %s (%0d failed checks)", case_name, (errors == 0) ? "pass" : "fail", errors);
    $finish;
  end

endmodule
