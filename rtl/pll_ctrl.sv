// PLL control logic

module pll_ctrl (
  input  logic       clk_ref,
  input  logic       rst_n,
  input  logic       fb,
  input  logic       chk,
  input  logic       win,

  input  logic [3:0] reg_addr,
  input  logic [7:0] reg_wdata,
  input  logic       reg_we,
  output logic [7:0] reg_rdata,

  output logic       bias_en,
  output logic       pump_en,
  output logic [1:0] preset,
  output logic [4:0] trim,
  output logic [3:0] band,
  output logic [1:0] ratio,
  output logic       gate_en,
  output logic       gate_hold,
  output logic       clip,
  output logic       winclr
);

  // States, as read back in STATUS[7:4]
  localparam logic [3:0] S_IDLE = 4'd0;
  localparam logic [3:0] S_RESET = 4'd1;
  localparam logic [3:0] S_BAND = 4'd2;
  localparam logic [3:0] S_GAIN = 4'd3;
  localparam logic [3:0] S_TRIM = 4'd4;
  localparam logic [3:0] S_ACQUIRE = 4'd5;
  localparam logic [3:0] S_LOCKING = 4'd6;
  localparam logic [3:0] S_LOCKED = 4'd7;
  localparam logic [3:0] S_CLOSE = 4'd8;
  localparam logic [3:0] S_FAIL = 4'd9;
  localparam logic [3:0] S_CHECK = 4'd10;
  localparam logic [3:0] S_VERIFY = 4'd11;

  localparam logic [1:0] PRESET_OFF = 2'd0;
  localparam logic [1:0] PRESET_VREF = 2'd1;
  localparam logic [1:0] PRESET_VLO = 2'd2;
  localparam logic [1:0] PRESET_VHI = 2'd3;

  // Times in reference cycles
  localparam logic [8:0] RESET_CYCLES = 9'd200;
  localparam logic [8:0] SETTLE_CYCLES = 9'd20;
  localparam logic [8:0] ACQUIRE_CYCLES = 9'd200;
  localparam logic [8:0] GATE_CYCLES = 9'd8;
  localparam logic [8:0] ARM_CYCLES = 9'd8;
  localparam logic [8:0] BAND_WINDOW = 9'd64;
  localparam logic [8:0] GAIN_WINDOW = 9'd384;
  localparam logic [8:0] LOCK_WINDOW = 9'd64;
  localparam logic [4:0] LOCK_RETRIES = 5'd16;
  localparam logic [8:0] CHECK_WINDOW = 9'd256;
  localparam logic [4:0] CHECK_TRIES = 5'd16;

  localparam logic [10:0] TARGET_COUNT = 11'd64;

  // Reference check: the check clock (ring/32) counted over 256 reference cycles at band 0, the
  // code of least spread, with vint at vref.  Each limit lies halfway between a good and a wrong
  // reference at the corner that brings them closest: 200 MHz at fast (248) against 100 MHz at
  // slow-cold (286), and 100 MHz at fast (497) against 50 MHz at slow-cold (571).  A count under
  // CHECK_DEAD means that the ring is not running.
  localparam logic [3:0]  CHECK_BAND = 4'd0;
  localparam logic [10:0] CHECK_MIN = 11'd266;
  localparam logic [10:0] CHECK_MAX = 11'd533;
  localparam logic [10:0] CHECK_DEAD = 11'd16;

  // A search that ends at an end code this far from the target cannot lock
  localparam logic [10:0] END_MARGIN = 11'd6;

  // After a trip the band is kept while its count at vref lies this close to the target, half
  // the ring's tuning range
  localparam logic [10:0] VERIFY_MARGIN = 11'd3;

  // Sixteen times the count difference of the nominal ring (1.64 GHz/V at N = 32 over the 0.2 V
  // between vlo and vhi, 39.4 counts), which maps to trim code 8.
  localparam logic [11:0] GAIN_NOMINAL_X16 = 12'd630;

  localparam logic [4:0] TRIM_RESET = 5'd8;

  logic       enable, band_override, trim_override;
  logic [1:0] ratio_reg;
  logic [3:0] band_value;
  logic [4:0] trim_value;

  logic [10:0] fb_total, chk_total;
  logic        win_sync, trip, ref_lost;

  logic [3:0] state, next_state;
  logic [2:0] phase;
  logic [8:0] timer;
  logic       pump_on, arm, locked, cal_fail, ref_fault, relock;
  logic [1:0] ratio_used, ratio_wanted;

  logic        count_start, count_run, count_done;
  logic [8:0]  count_length, count_left;
  logic [10:0] fb_start, chk_start, fb_count, chk_count;

  logic [2:0]  step;
  logic [3:0]  band_code;
  logic        code_counted;
  logic [10:0] count_code, count_next;
  logic [10:0] count_lo;
  logic [11:0] gain_diff, remainder, divisor;
  logic [5:0]  quotient;
  logic [1:0]  good_windows;
  logic [4:0]  bad_windows;
  logic [10:0] check_last;
  logic        check_counted;
  logic [4:0]  check_tries;

  // Registers
  pll_regs u_regs (
    .clk_ref, .rst_n, .reg_addr, .reg_wdata, .reg_we, .reg_rdata,
    .enable, .ratio(ratio_reg), .band_override, .trim_override, .band_value, .trim_value,
    .locked, .ref_lost, .cal_fail, .ref_fault, .state, .band_used(band), .trim_used(trim)
  );

  // fb counts on its falling edge, which lies half a period from the reference edges in lock
  edge_counter #(.WIDTH(11), .FALLING(1'b1)) u_fb_counter (
    .clk_count(fb), .clk_ref, .rst_n, .count(fb_total)
  );

  edge_counter #(.WIDTH(11), .FALLING(1'b0)) u_chk_counter (
    .clk_count(chk), .clk_ref, .rst_n, .count(chk_total)
  );

  // Reference-loss monitor
  ref_monitor u_monitor (.clk_ref, .fb, .rst_n, .arm, .trip);

  sync_bit u_win_sync (.clk(clk_ref), .rst_n, .d(win), .q(win_sync));
  sync_bit u_lost_sync (.clk(clk_ref), .rst_n, .d(trip), .q(ref_lost));

  // The monitor turns the pumps off by itself, because the reference-domain logic stops with the
  // reference.
  assign pump_en = pump_on & ~trip;
  assign ratio = ratio_used;

  // Codes 2 and 3 both select N = 32
  assign ratio_wanted = (ratio_reg == 2'd3) ? 2'd2 : ratio_reg;

  // Window counter
  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      count_run <= 1'b0;
      count_done <= 1'b0;
      count_left <= '0;
      fb_start <= '0;
      chk_start <= '0;
      fb_count <= '0;
      chk_count <= '0;
    end else begin
      count_done <= 1'b0;
      if (count_start) begin
        count_run <= 1'b1;
        count_left <= count_length - 1'b1;
        fb_start <= fb_total;
        chk_start <= chk_total;
      end else if (count_run) begin
        if (count_left == '0) begin
          count_run <= 1'b0;
          count_done <= 1'b1;
          fb_count <= fb_total - fb_start;
          chk_count <= chk_total - chk_start;
        end else begin
          count_left <= count_left - 1'b1;
        end
      end
    end
  end

  function automatic logic [10:0] distance(input logic [10:0] count);
    return (count >= TARGET_COUNT) ? count - TARGET_COUNT : TARGET_COUNT - count;
  endfunction

  function automatic logic [6:0] check_target(input logic [1:0] code);
    case (code)
      2'd0: return 7'd48;
      2'd1: return 7'd56;
      default: return 7'd64;
    endcase
  endfunction

  function automatic logic window_good(input logic [10:0] fb_value, input logic [10:0] chk_value,
                                       input logic [1:0] code, input logic flag);
    logic [10:0] expected;
    expected = {4'd0, check_target(code)};
    return fb_value == TARGET_COUNT && chk_value + 11'd1 >= expected
           && chk_value <= expected + 11'd1 && !flag;
  endfunction

  // Sequencer
  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      state <= S_IDLE;
      next_state <= S_IDLE;
      phase <= '0;
      timer <= '0;
      bias_en <= 1'b0;
      pump_on <= 1'b0;
      preset <= PRESET_VREF;
      trim <= TRIM_RESET;
      // A reset while locked slows the ring, which can pass no short cycle before the gate closes
      band <= 4'd15;
      ratio_used <= 2'd2;
      gate_en <= 1'b0;
      gate_hold <= 1'b1;
      clip <= 1'b0;
      winclr <= 1'b1;
      arm <= 1'b0;
      locked <= 1'b0;
      cal_fail <= 1'b0;
      ref_fault <= 1'b0;
      relock <= 1'b0;
      count_start <= 1'b0;
      count_length <= LOCK_WINDOW;
      step <= '0;
      band_code <= '0;
      code_counted <= 1'b0;
      count_code <= '0;
      count_next <= '0;
      count_lo <= '0;
      gain_diff <= '0;
      remainder <= '0;
      divisor <= '0;
      quotient <= '0;
      good_windows <= '0;
      bad_windows <= '0;
      check_last <= '0;
      check_counted <= 1'b0;
      check_tries <= '0;
    end else begin
      count_start <= 1'b0;

      if (!enable && state != S_IDLE && state != S_CLOSE) begin
        state <= S_CLOSE;
        next_state <= S_IDLE;
        phase <= '0;
      end else if (ratio_wanted != ratio_used && state != S_IDLE && state != S_RESET
                   && state != S_CLOSE) begin
        state <= S_CLOSE;
        next_state <= S_CHECK;
        phase <= '0;
      end else if (ref_lost && (state == S_ACQUIRE || state == S_LOCKING || state == S_LOCKED)) begin
        // Any trip, short or long, first counts the band in use
        state <= S_CLOSE;
        next_state <= S_VERIFY;
        phase <= '0;
      end else begin
        case (state)

          S_IDLE: begin
            bias_en <= 1'b0;
            pump_on <= 1'b0;
            preset <= PRESET_VREF;
            gate_en <= 1'b0;
            gate_hold <= 1'b1;
            clip <= 1'b0;
            winclr <= 1'b1;
            arm <= 1'b0;
            locked <= 1'b0;
            relock <= 1'b0;
            ref_fault <= 1'b0;
            if (enable) begin
              bias_en <= 1'b1;
              ratio_used <= ratio_wanted;
              timer <= RESET_CYCLES - 1'b1;
              state <= S_RESET;
            end
          end

          // Wait for the bias with vint held at vref, then release the gate's hold
          S_RESET: begin
            if (timer == '0) begin
              gate_hold <= 1'b0;
              state <= S_CHECK;
              phase <= '0;
            end else begin
              timer <= timer - 1'b1;
            end
          end

          // Count the ring at a fixed code against the reference until two counts agree
          S_CHECK: begin
            case (phase)
              3'd0: begin
                pump_on <= 1'b0;
                preset <= PRESET_VREF;
                winclr <= 1'b1;
                relock <= 1'b0;
                band <= CHECK_BAND;
                check_counted <= 1'b0;
                check_tries <= '0;
                timer <= SETTLE_CYCLES - 1'b1;
                phase <= 3'd1;
              end
              3'd1: begin
                if (timer == '0) begin
                  count_length <= CHECK_WINDOW;
                  count_start <= 1'b1;
                  phase <= 3'd2;
                end else begin
                  timer <= timer - 1'b1;
                end
              end
              default: begin
                if (count_done) begin
                  check_last <= chk_count;
                  check_counted <= 1'b1;
                  check_tries <= check_tries + 1'b1;
                  phase <= 3'd1;
                  if (chk_count < CHECK_DEAD) begin
                    cal_fail <= 1'b1;
                    state <= S_FAIL;
                  end else if (check_counted && chk_count <= check_last + 11'd1
                               && check_last <= chk_count + 11'd1) begin
                    if (chk_count < CHECK_MIN || chk_count > CHECK_MAX) begin
                      ref_fault <= 1'b1;
                      check_counted <= 1'b0;
                      check_tries <= '0;
                    end else begin
                      state <= S_BAND;
                      phase <= '0;
                    end
                  end else if (check_tries == CHECK_TRIES - 1'b1) begin
                    cal_fail <= 1'b1;
                    state <= S_FAIL;
                  end
                end
              end
            endcase
          end

          // Keep the band if its count at vref still lies near the target, else search again
          S_VERIFY: begin
            case (phase)
              3'd0: begin
                pump_on <= 1'b0;
                preset <= PRESET_VREF;
                winclr <= 1'b1;
                timer <= SETTLE_CYCLES - 1'b1;
                phase <= 3'd1;
              end
              3'd1: begin
                if (timer == '0) begin
                  count_length <= BAND_WINDOW;
                  count_start <= 1'b1;
                  phase <= 3'd2;
                end else begin
                  timer <= timer - 1'b1;
                end
              end
              default: begin
                if (count_done) begin
                  relock <= 1'b1;
                  state <= (distance(fb_count) <= VERIFY_MARGIN) ? S_ACQUIRE : S_CHECK;
                  phase <= '0;
                end
              end
            endcase
          end

          // Binary search, then the neighbouring code
          S_BAND: begin
            case (phase)
              3'd0: begin
                cal_fail <= 1'b0;
                pump_on <= 1'b0;
                preset <= PRESET_VREF;
                winclr <= 1'b1;
                if (band_override) begin
                  band <= band_value;
                  state <= S_GAIN;
                end else begin
                  band <= 4'b1000;
                  band_code <= 4'd0;
                  step <= 3'd0;
                  timer <= SETTLE_CYCLES - 1'b1;
                  phase <= 3'd1;
                end
              end
              3'd1: begin
                if (timer == '0) begin
                  count_length <= BAND_WINDOW;
                  count_start <= 1'b1;
                  phase <= 3'd2;
                end else begin
                  timer <= timer - 1'b1;
                end
              end
              default: begin
                if (count_done) begin
                  timer <= SETTLE_CYCLES - 1'b1;
                  phase <= 3'd1;
                  if (step < 3'd3) begin
                    if (fb_count >= TARGET_COUNT) begin
                      band_code <= band;
                      band <= band | (4'b0100 >> step);
                    end else begin
                      band <= band_code | (4'b0100 >> step);
                    end
                    step <= step + 1'b1;
                  end else if (step == 3'd3) begin
                    step <= 3'd4;
                    if (fb_count >= TARGET_COUNT) begin
                      band_code <= band;
                      count_code <= fb_count;
                      code_counted <= 1'b1;
                      if (band == 4'd15) begin
                        if (fb_count > TARGET_COUNT + END_MARGIN) begin
                          ref_fault <= 1'b1;
                          state <= S_CHECK;
                        end else begin
                          state <= S_GAIN;
                        end
                        phase <= '0;
                      end else begin
                        band <= band + 1'b1;
                      end
                    end else begin
                      count_next <= fb_count;
                      code_counted <= 1'b0;
                      band <= band_code;
                    end
                  end else begin
                    // Keep the code whose count lies nearer the target
                    if (code_counted) begin
                      band <= (distance(fb_count) < distance(count_code)) ? band_code + 1'b1
                                                                          : band_code;
                    end else begin
                      band <= (distance(count_next) < distance(fb_count)) ? band_code + 1'b1
                                                                          : band_code;
                    end
                    state <= S_GAIN;
                    phase <= '0;
                    // Code 0 still slow: the reference is above the ring's range
                    if (!code_counted && band_code == 4'd0 && fb_count < TARGET_COUNT - END_MARGIN
                        && count_next < TARGET_COUNT - END_MARGIN) begin
                      ref_fault <= 1'b1;
                      state <= S_CHECK;
                    end
                  end
                end
              end
            endcase
          end

          // Count fb with vint at vlo, then at vhi
          S_GAIN: begin
            case (phase)
              3'd0: begin
                if (trim_override) begin
                  trim <= trim_value;
                  preset <= PRESET_VREF;
                  state <= S_ACQUIRE;
                end else begin
                  preset <= PRESET_VLO;
                  timer <= SETTLE_CYCLES - 1'b1;
                  phase <= 3'd1;
                end
              end
              3'd1, 3'd3: begin
                if (timer == '0) begin
                  count_length <= GAIN_WINDOW;
                  count_start <= 1'b1;
                  phase <= phase + 1'b1;
                end else begin
                  timer <= timer - 1'b1;
                end
              end
              3'd2: begin
                if (count_done) begin
                  count_lo <= fb_count;
                  preset <= PRESET_VHI;
                  timer <= SETTLE_CYCLES - 1'b1;
                  phase <= 3'd3;
                end
              end
              default: begin
                if (count_done) begin
                  gain_diff <= {1'b0, fb_count} - {1'b0, count_lo};
                  state <= S_TRIM;
                  phase <= '0;
                end
              end
            endcase
          end

          // 8 + trim = round(16 * nominal difference / measured difference)
          // The quotient is taken by repeated subtraction and stops at 40, where the code clamps.
          S_TRIM: begin
            case (phase)
              3'd0: begin
                preset <= PRESET_VREF;
                if (gain_diff[11] || gain_diff == '0) begin
                  cal_fail <= 1'b1;
                  state <= S_FAIL;
                end else begin
                  remainder <= (GAIN_NOMINAL_X16 << 1) + gain_diff;
                  divisor <= gain_diff << 1;
                  quotient <= '0;
                  phase <= 3'd1;
                end
              end
              3'd1: begin
                if (remainder >= divisor && quotient < 6'd40) begin
                  remainder <= remainder - divisor;
                  quotient <= quotient + 1'b1;
                end else begin
                  phase <= 3'd2;
                end
              end
              default: begin
                if (quotient < 6'd8) begin
                  trim <= 5'd0;
                  cal_fail <= 1'b1;
                  state <= S_FAIL;
                end else if (quotient > 6'd39) begin
                  trim <= 5'd31;
                  cal_fail <= 1'b1;
                  state <= S_FAIL;
                end else begin
                  trim <= 5'(quotient - 6'd8);
                  state <= S_ACQUIRE;
                end
                phase <= '0;
              end
            endcase
          end

          // Release the preset and run the pumps
          S_ACQUIRE: begin
            if (phase == 3'd0) begin
              preset <= PRESET_OFF;
              pump_on <= 1'b1;
              timer <= ACQUIRE_CYCLES - 1'b1;
              phase <= 3'd1;
            end else if (timer == '0) begin
              good_windows <= '0;
              bad_windows <= '0;
              state <= S_LOCKING;
              phase <= '0;
            end else begin
              timer <= timer - 1'b1;
            end
          end

          // Lock windows: clear the flag, count, read the flag two cycles later
          S_LOCKING, S_LOCKED: begin
            case (phase)
              3'd0: begin
                winclr <= 1'b1;
                phase <= 3'd1;
              end
              3'd1: begin
                winclr <= 1'b0;
                count_length <= LOCK_WINDOW;
                count_start <= 1'b1;
                phase <= 3'd2;
              end
              3'd2: begin
                if (count_done) begin
                  timer <= 9'd1;
                  phase <= 3'd3;
                end
              end
              3'd3: begin
                if (timer != '0) begin
                  timer <= timer - 1'b1;
                end else if (window_good(fb_count, chk_count, ratio_used, win_sync)) begin
                  bad_windows <= '0;
                  phase <= '0;
                  if (state == S_LOCKING) begin
                    if (good_windows == 2'd1) begin
                      arm <= 1'b1;
                      timer <= ARM_CYCLES - 1'b1;
                      phase <= 3'd4;
                    end else begin
                      good_windows <= good_windows + 1'b1;
                    end
                  end
                end else if (state == S_LOCKED || relock || bad_windows == LOCK_RETRIES - 1'b1) begin
                  state <= S_CLOSE;
                  next_state <= S_CHECK;
                  phase <= '0;
                end else begin
                  good_windows <= '0;
                  bad_windows <= bad_windows + 1'b1;
                  phase <= '0;
                end
              end
              default: begin
                // Armed, so open the gate and bound lone pump pulses
                if (timer == '0) begin
                  gate_en <= 1'b1;
                  clip <= 1'b1;
                  locked <= 1'b1;
                  ref_fault <= 1'b0;
                  relock <= 1'b0;
                  state <= S_LOCKED;
                  phase <= '0;
                end else begin
                  timer <= timer - 1'b1;
                end
              end
            endcase
          end

          // Close the gate first, then disarm and wait for the monitor to clear
          S_CLOSE: begin
            case (phase)
              3'd0: begin
                gate_en <= 1'b0;
                clip <= 1'b0;
                pump_on <= 1'b0;
                locked <= 1'b0;
                winclr <= 1'b1;
                timer <= GATE_CYCLES - 1'b1;
                phase <= 3'd1;
              end
              3'd1: begin
                if (timer == '0) begin
                  arm <= 1'b0;
                  phase <= 3'd2;
                end else begin
                  timer <= timer - 1'b1;
                end
              end
              default: begin
                if (!ref_lost) begin
                  if (next_state == S_CHECK) ratio_used <= ratio_wanted;
                  state <= next_state;
                  phase <= '0;
                end
              end
            endcase
          end

          // Calibration failed: gate closed, pumps off
          S_FAIL: begin
            pump_on <= 1'b0;
            gate_en <= 1'b0;
            clip <= 1'b0;
            preset <= PRESET_VREF;
          end

          default: begin
            state <= S_IDLE;
            phase <= '0;
          end

        endcase
      end
    end
  end

endmodule
