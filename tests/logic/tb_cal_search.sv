`timescale 1ns / 1ps

module tb_cal_search;

  localparam real HALF_PERIOD = 2.5;
  localparam real VRNG = 0.45;
  localparam real VCLIP = 0.9;
  localparam int  MAX_CYCLES = 400;
  localparam int  WINDOW_MAX = 8;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       cal_en;
  logic [5:0] start_code = 6'd0;
  logic       cmp = 1'b0;
  wire  [5:0] code;
  wire        clamp, det_rst, det_int, det_sel, det_preset, det_az, strobe, done;

  cal_search dut (
      .clk(clk),
      .rst_n(rst_n),
      .cal_en(cal_en),
      .start_code(start_code),
      .cmp(cmp),
      .code(code),
      .clamp(clamp),
      .det_rst(det_rst),
      .det_int(det_int),
      .det_sel(det_sel),
      .det_preset(det_preset),
      .det_az(det_az),
      .strobe(strobe),
      .done(done)
  );

  int  passed = 0;
  int  failed = 0;
  int  unknowns = 0;

  // detector model: two capacitors, the selected one integrates and resets
  real gain = 0.1;
  int  optimum = 20;
  real skew = 0.2;
  real va = 0.0;
  real vb = 0.0;

  // one clear minimum, a little above the optimum code so that it is unique
  function automatic real response(input int trial);
    real offset;
    offset = trial - (optimum + skew);
    return 1.0 + 0.05 * offset * offset;
  endfunction

  function automatic int expected_window(input int trial);
    int k;
    expected_window = 1;
    for (k = 1; k <= WINDOW_MAX; k++)
      if (k * gain * response(trial) < VRNG) expected_window = k;
  endfunction

  always @(posedge clk) begin
    if (det_preset) begin
      if (det_sel) va = VRNG;
      else vb = VRNG;
    end
    if (det_rst) begin
      if (det_sel) vb = 0.0;
      else va = 0.0;
    end else if (det_int) begin
      if (det_sel) vb = vb + gain * response(code);
      else va = va + gain * response(code);
    end
    if (va > VCLIP) va = VCLIP;
    if (vb > VCLIP) vb = VCLIP;
  end

  always @(posedge strobe) cmp <= #1 (va < vb);

  // a reset must never see DET_SEL move
  always @(det_sel)
    if (det_rst && rst_n && cal_en) begin
      failed++;
      $display("FAIL det_sel changed while det_rst was high (t=%0t)", $time);
    end

  // the bank is clamped over every code change, for 7.5 ns after the last one, and open a half cycle
  // before any integration
  realtime clamp_rise = 0;
  realtime clamp_fall = -1000;
  realtime code_change = -1000;
  logic [5:0] code_before = 6'd0;
  bit         running_before = 1'b0;
  int         clamps = 0;

  always @(posedge clamp) begin
    clamp_rise = $realtime;
    clamps++;
  end

  always @(code) code_change = $realtime;

  always @(negedge clamp) begin
    clamp_fall = $realtime;
    if (rst_n && cal_en && clamp_fall - clamp_rise != 3 * HALF_PERIOD
        && !(code_change > clamp_rise && clamp_fall - code_change == 3 * HALF_PERIOD)) begin
      failed++;
      $display("FAIL clamp high for %0.2f ns, %0.2f ns after the last code change (t=%0t)",
               clamp_fall - clamp_rise, clamp_fall - code_change, $time);
    end
  end

  always @(posedge det_int)
    if (clamp || $realtime - clamp_fall < HALF_PERIOD) begin
      failed++;
      $display("FAIL det_int rose %0.2f ns after the clamp opened (t=%0t)", $realtime - clamp_fall, $time);
    end

  // ranging strobes fire as a count ends, while C_A integrates; compare strobes half a cycle after the
  // integration stopped, with the bank clamped for the next code
  always @(posedge strobe) begin
    #0.01;
    if (rst_n && cal_en && (det_int ? !clk : clk)) begin
      failed++;
      $display("FAIL strobe in the wrong half cycle (det_int %0b, clk %0b, t=%0t)", det_int, clk, $time);
    end
    if (rst_n && cal_en && !det_int && !clamp) begin
      failed++;
      $display("FAIL compare at code %0d without the clamp (t=%0t)", code, $time);
    end
  end

  always @(posedge det_rst) begin
    #0.01;
    if (clamp) begin
      failed++;
      $display("FAIL det_rst and clamp high together (t=%0t)", $time);
    end
  end

  always @(posedge clk) begin
    #0.1;
    if (running_before && rst_n && cal_en && code != code_before && !clamp) begin
      failed++;
      $display("FAIL code %0d to %0d without the clamp (t=%0t)", code_before, code, $time);
    end
    code_before    = code;
    running_before = rst_n && cal_en;
  end

  // observer of the sequence
  int  best_seen = 0;
  int  evaluations = 0;
  int  integration = 0;
  int  trials[$];
  bit  evaluating = 1'b0;
  bit  check_window = 1'b1;
  bit  sel_pending = 1'b0;
  bit  sel_due = 1'b0;

  always @(posedge clk) begin
    if ((^{code, clamp, det_rst, det_int, det_sel, det_preset, det_az, strobe, done}) === 1'bx) unknowns++;
    if (det_preset || det_az) begin
      evaluating = 1'b0;
      trials.delete();
    end
    if (det_rst && !det_preset && !det_az) begin
      evaluating  = 1'b1;
      integration = 0;
      evaluations++;
      trials.push_back(code);
    end
    if (evaluating && det_int) integration++;
  end

  // the reading that wins becomes the held one, and the next trial goes to the other capacitor
  always @(posedge strobe) begin
    #2;
    if (evaluating && cal_en && rst_n) begin
      if (check_window && integration != expected_window(trials[0])) begin
        failed++;
        $display("FAIL window %0d cycles at code %0d, expected %0d", integration, code,
                 expected_window(trials[0]));
      end
      if (trials.size() > 1 && (cmp ^ det_sel)) best_seen = trials[$];
      sel_due     = det_sel ^ (trials.size() == 1 || (cmp ^ det_sel));
      sel_pending = 1'b1;
    end
  end

  always @(negedge cal_en) sel_pending = 1'b0;

  always @(negedge clk) begin
    if (sel_pending && !strobe) begin
      sel_pending = 1'b0;
      if (det_sel != sel_due) begin
        failed++;
        $display("FAIL det_sel %0b after a compare that asked for %0b at code %0d (t=%0t)", det_sel, sel_due, code, $time);
      end
    end
  end

  always @(posedge det_az) best_seen = start_code;

  task automatic check(input bit ok, input string what);
    if (ok) passed++;
    else begin
      failed++;
      $display("FAIL %s (t=%0t code=%0d best=%0d done=%0b)", what, $time, code, best_seen, done);
    end
  endtask

  task automatic tick();
    #(HALF_PERIOD) clk = 1'b1;
    #(HALF_PERIOD) clk = 1'b0;
  endtask

  task automatic run_to_done();
    int n;
    for (n = 0; n < MAX_CYCLES && !done; n++) tick();
  endtask

  task automatic wait_preset(input string what);
    int n;
    bit seen;
    seen = 1'b0;
    for (n = 0; n < 24 && !seen; n++) begin
      tick();
      seen = det_preset;
    end
    check(seen, {what, ": search restarts with a preset"});
  endtask

  function automatic bit quiet();
    return !clamp && !det_rst && !det_int && !det_sel && !det_preset && !det_az && !strobe && !done;
  endfunction

  function automatic bit near_optimum();
    return (int'(code) >= optimum - 1) && (int'(code) <= optimum + 1);
  endfunction

  task automatic calibrate(input int start, input int best, input real detector_gain);
    cal_en = 1'b0;
    tick();
    optimum = best;
    gain = detector_gain;
    start_code = 6'(start);
    cal_en = 1'b1;
    run_to_done();
  endtask

  task automatic finish_check(input string what);
    check(done, {what, ": done"});
    check(near_optimum(), {what, ": ends within one code"});
    check(code == best_seen, {what, ": best code applied"});
  endtask

  task automatic advance_to_integration(input int evaluation);
    int n;
    for (n = 0; n < MAX_CYCLES && !(evaluations == evaluation && det_int); n++) tick();
  endtask

  logic [13:0] frozen;
  int          timed_windows[2] = '{1, 8};
  int          cycles;
  int          j;

  initial begin
    // reset: code follows the start code and nothing is unknown
    // inputs start unknown, as at power-up, so that the reset makes an edge
    #0.5 rst_n = 1'b0;
    cal_en = 1'b0;
    #0.5;
    start_code = 6'd5;
    #1 check(code == 6'd5 && quiet() && (^{code, done}) !== 1'bx, "reset: code follows start code 5");
    start_code = 6'd42;
    #1 check(code == 6'd42 && quiet(), "reset: code follows start code 42");
    tick();
    start_code = 6'd63;
    #1 check(code == 6'd63 && quiet(), "reset: code follows start code 63");
    cal_en = 1'b1;
    tick();
    tick();
    check(code == 6'd63 && quiet(), "reset: held with cal_en high");
    cal_en = 1'b0;
    rst_n = 1'b1;
    tick();
    check(code == 6'd63 && quiet(), "reset: start code kept after release");

    // searches from either side of the optimum
    calibrate(24, 20, 0.1);
    finish_check("start at optimum + 4");
    check(trials.size() >= 2 && trials[1] == 25, "start at optimum + 4: first step up");
    calibrate(16, 20, 0.1);
    finish_check("start at optimum - 4");
    calibrate(41, 37, 0.25);
    finish_check("start at optimum + 4, high gain");
    calibrate(33, 37, 0.06);
    finish_check("start at optimum - 4, low gain");

    // every window length
    for (j = 1; j <= WINDOW_MAX; j++) begin
      optimum = 20;
      calibrate(24, 20, VRNG / (j + 0.5) / response(24));
      check(expected_window(24) == j, $sformatf("window %0d: chosen gain", j));
      finish_check($sformatf("window %0d", j));
    end

    // calibration time from START = optimum + 4, shortest and longest window, and with the
    // detector's least reading one code below the optimum, which takes an eighth evaluation
    foreach (timed_windows[j]) begin
      cal_en = 1'b0;
      tick();
      optimum = 20;
      gain = VRNG / (timed_windows[j] + 0.5) / response(24);
      start_code = 6'd24;
      clamps = 0;
      cal_en = 1'b1;
      for (cycles = 0; cycles < MAX_CYCLES && !done; cycles++) tick();
      tick();
      tick();
      $display("calibration from START = optimum + 4 with N = %0d: %0d cycles, %0.0f ns",
               timed_windows[j], cycles, cycles * 2 * HALF_PERIOD);
      finish_check($sformatf("timed, window %0d", timed_windows[j]));
      check(trials.size() == 7, $sformatf("timed, window %0d: seven evaluations", timed_windows[j]));
      check(clamps == 9, $sformatf("timed, window %0d: clamped at START, at each trial and at the end", timed_windows[j]));
      check(cycles * 2 * HALF_PERIOD <= 600.0, $sformatf("timed, window %0d: within 600 ns", timed_windows[j]));
    end
    cal_en = 1'b0;
    tick();
    optimum = 20;
    skew = -0.8;
    gain = VRNG / 8.5 / response(24);
    start_code = 6'd24;
    cal_en = 1'b1;
    for (cycles = 0; cycles < MAX_CYCLES && !done; cycles++) tick();
    $display("calibration from START = optimum + 4 with N = 8, landing one code low: %0d cycles, %0.0f ns",
             cycles, cycles * 2 * HALF_PERIOD);
    check(done && code == 6'd19, "timed, landing one code low: code 19");
    check(trials.size() == 8, "timed, landing one code low: eight evaluations");
    check(cycles * 2 * HALF_PERIOD <= 600.0, "timed, landing one code low: within 600 ns");
    skew = 0.2;

    // ends of the bank
    calibrate(0, 0, 0.1);
    finish_check("start 0, optimum 0");
    check(trials.size() == 2 && trials[0] == 0 && trials[1] == 1 && code == 0,
          "start 0, optimum 0: one step up, no wrap");
    calibrate(0, 3, 0.1);
    finish_check("start 0, optimum 3");
    calibrate(63, 63, 0.1);
    finish_check("start 63, optimum 63");
    check(trials.size() == 2 && trials[0] == 63 && trials[1] == 62 && code == 63,
          "start 63, optimum 63: one step down, no wrap");
    calibrate(63, 60, 0.1);
    finish_check("start 63, optimum 60");
    check(trials.size() >= 2 && trials[1] == 62, "start 63: first step down");
    calibrate(59, 63, 0.1);
    finish_check("start 59, optimum 63");

    // cal_en pulsed low in every cycle of a search
    calibrate(24, 20, 0.1);
    cycles = 0;
    cal_en = 1'b0;
    tick();
    cal_en = 1'b1;
    while (!done && cycles < MAX_CYCLES) begin
      tick();
      cycles++;
    end
    for (j = 0; j < cycles; j++) begin
      cal_en = 1'b0;
      tick();
      start_code = 6'd24;
      cal_en = 1'b1;
      repeat (j) tick();
      #1 cal_en = 1'b0;
      #0.1 check(code == best_seen && quiet(), $sformatf("cal_en low in cycle %0d: best code", j));
      tick();
      check(code == best_seen && quiet(), $sformatf("cal_en low in cycle %0d: still best", j));
      cal_en = 1'b1;
      wait_preset($sformatf("cal_en low in cycle %0d", j));
      check(code == 6'd24, $sformatf("cal_en low in cycle %0d: restarts from start", j));
      run_to_done();
      finish_check($sformatf("cal_en low in cycle %0d", j));
    end

    // clock stopped during an integration
    cal_en = 1'b0;
    tick();
    start_code = 6'd24;
    optimum = 20;
    gain = 0.1;
    cal_en = 1'b1;
    advance_to_integration(3);
    frozen = {clamp, done, strobe, det_az, det_preset, det_sel, det_int, det_rst, code};
    #200 check(frozen == {clamp, done, strobe, det_az, det_preset, det_sel, det_int, det_rst, code},
               "clock stopped in an integration: outputs hold");
    run_to_done();
    finish_check("clock stopped in an integration");

    // clock stopped as cal_en falls after a search, started after it rises
    calibrate(24, 20, 0.1);
    finish_check("stopped clock after done: first search");
    #1 cal_en = 1'b0;
    #0.1 check(code == 6'd20 && quiet(), "stopped clock after done: best code, done low");
    optimum = 26;
    #100 cal_en = 1'b1;
    #100 check(code == 6'd20 && quiet(), "stopped clock after done: idle until the clock runs");
    wait_preset("stopped clock after done");
    run_to_done();
    finish_check("stopped clock after done");

    // clock stopped as cal_en falls in the middle of a search
    cal_en = 1'b0;
    tick();
    start_code = 6'd24;
    optimum = 20;
    gain = 0.1;
    cal_en = 1'b1;
    advance_to_integration(4);
    #1 cal_en = 1'b0;
    #0.1 check(code == best_seen && code != trials[$] && quiet(),
               "stopped clock mid-search: best code, not the trial");
    #100 cal_en = 1'b1;
    #100 check(code == best_seen && quiet(), "stopped clock mid-search: idle until the clock runs");
    wait_preset("stopped clock mid-search");
    run_to_done();
    finish_check("stopped clock mid-search");

    // reset in the middle of a search
    cal_en = 1'b0;
    tick();
    start_code = 6'd24;
    cal_en = 1'b1;
    repeat (15) tick();
    #1 rst_n = 1'b0;
    #0.1 check(code == 6'd24 && quiet(), "reset mid-search: start code, controls low");
    start_code = 6'd9;
    #0.1 check(code == 6'd9, "reset mid-search: code follows start code");
    tick();
    start_code = 6'd16;
    #1 rst_n = 1'b1;
    wait_preset("reset released with cal_en high");
    run_to_done();
    finish_check("reset released with cal_en high");

    check(unknowns == 0, "no unknown output at any clock edge");

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "cal_search bench failed");
    $finish(0);
  end

endmodule
