// Smoke testbench of the sequencer against a simple integrating plant.
`timescale 1ns/1ps
module tb;
  reg clk = 0, rst_n, cal, cmp = 0;  // RST_N and CAL start unknown, as at power-up
  reg clock_on = 0;
  reg [5:0] bias_init = 0, mod_init = 0;
  wire [5:0] bias_code, mod_code;
  wire txcal, calsel, ermode, intrst, hold, locked, at_limit;

  sequencer dut(.CLK(clk), .RST_N(rst_n), .CAL(cal), .CMP(cmp),
    .BIAS_INIT(bias_init), .MOD_INIT(mod_init), .BIAS_CODE(bias_code), .MOD_CODE(mod_code),
    .TXCAL(txcal), .CALSEL(calsel), .ERMODE(ermode), .INTRST(intrst), .HOLD(hold),
    .LOCKED(locked), .AT_LIMIT(at_limit));

  always #20 if (clock_on) clk = ~clk; else clk = 0;

  integer errors = 0;
  task check(input cond, input [8*80-1:0] msg);
    if (!cond) begin errors = errors + 1; $display("FAIL %0t: %0s", $time, msg); end
  endtask

  // PLANT: integrator over CLK-low halves, comparator on rising edge
  real target_bias = 30.3, target_mod = 20.6;
  real acc = 0, contribution = 0;
  reg integrate = 0;
  function real error_of(input [5:0] b, input [5:0] m, input tx, input er);
    real light, ref_level, e;
    begin
      light = tx ? 50.0*b + 200.0*m : 50.0*b;
      ref_level = tx ? 50.0*target_bias + 200.0*target_mod : 50.0*target_bias;
      e = light - ref_level;
      error_of = (er && !tx) ? -e : e;
    end
  endfunction
  always @(negedge clk) begin
    #1;
    if (intrst) acc = 0;
    integrate = !intrst && !hold;
    contribution = error_of(bias_code, mod_code, txcal, ermode);
    if (integrate && !calsel) begin errors = errors + 1; $display("FAIL %0t: integrating without CALSEL", $time); end
  end
  always @(posedge clk) begin
    if (integrate) acc = acc + contribution;
    integrate = 0;
    cmp <= #1 (acc > 0);
  end
  always @(posedge intrst) acc = 0;

  // MONITORS
  real last_negedge = -1000, last_posedge = -1000;
  always @(negedge clk) last_negedge = $realtime;
  always @(posedge clk) last_posedge = $realtime;
  reg [5:0] bias_seen, mod_seen;
  reg [1:0] phase_seen;
  integer code_loads = 0;
  always @(negedge clk) begin
    bias_seen = dut.bias_working; mod_seen = dut.mod_working; phase_seen = dut.phase;
    #0.5;
    if (dut.window && (dut.bias_working != bias_seen || dut.mod_working != mod_seen) && !(dut.starting === 1'b1)) begin
      code_loads = code_loads + 1;
      if (phase_seen == 1)
        check($signed({1'b0,dut.bias_working}) - $signed({1'b0,bias_seen}) == -2*($signed({1'b0,dut.mod_working}) - $signed({1'b0,mod_seen})),
              "ratio move off the 1:2 line");
      else
        check(dut.mod_working == mod_seen, "mod moved outside ratio phase");
    end
  end
  // codes on the pins change only just after a falling edge while the window is open
  always @(bias_code or mod_code)
    if (dut.window === 1'b1 && $time > 0)
      check($realtime - last_negedge < 0.01, "code changed away from a falling edge");

  // TIMING LOG (first window only)
  integer log_enable = 0;
  always @(intrst) if (log_enable) $display("  t=%0t INTRST=%b  since rise %0.1f  since fall %0.1f", $time, intrst, $realtime-last_posedge, $realtime-last_negedge);
  always @(hold)   if (log_enable) $display("  t=%0t HOLD=%b    since rise %0.1f  since fall %0.1f", $time, hold, $realtime-last_posedge, $realtime-last_negedge);
  always @(bias_code or mod_code) if (log_enable) $display("  t=%0t codes %0d/%0d  since rise %0.1f  since fall %0.1f", $time, bias_code, mod_code, $realtime-last_posedge, $realtime-last_negedge);

  // WINDOW
  real cal_rise, first_measure, lock_time, ratio_start, ratio_end;
  reg [5:0] bias_after_power, mod_after_power, bias_after_ratio, mod_after_ratio;
  always @(posedge ermode) begin #0.1; bias_after_power = bias_code; mod_after_power = mod_code; ratio_start = $realtime; end
  always @(negedge ermode) if (cal) begin #0.1; bias_after_ratio = bias_code; mod_after_ratio = mod_code; ratio_end = $realtime; end

  task automatic run_window(input integer wait_cycles);
    integer i;
    begin
      @(posedge clk); #7; cal = 1; cal_rise = $realtime;
      @(negedge intrst); first_measure = $realtime;
      fork
        begin @(posedge locked or negedge dut.finished); end
        begin repeat (wait_cycles) @(posedge clk); end
        begin wait (dut.finished === 1'b1); end
      join_any
      disable fork;
      lock_time = $realtime;
      repeat (3) @(posedge clk);
    end
  endtask

  task automatic check_landing(input [8*40-1:0] name, input expect_limit);
    real sum_error, balanced_bias;
    begin
      sum_error = (bias_after_power + 2.0*mod_after_power) - (target_bias + 2.0*target_mod);
      $display("%0s: target %0.1f/%0.1f  after power %0d/%0d (sum err %0.2f)  after ratio %0d/%0d  final %0d/%0d  limit %b locked %b  first measure +%0.2f T  done +%0.2f T",
        name, target_bias, target_mod, bias_after_power, mod_after_power, sum_error,
        bias_after_ratio, mod_after_ratio, bias_code, mod_code, at_limit, locked,
        (first_measure - cal_rise)/40.0, (lock_time - cal_rise)/40.0);
      check(locked === 1'b1, "not locked");
      check(at_limit === expect_limit, "AT_LIMIT wrong");
      if (!expect_limit) begin
        check(sum_error <= 1.0 && sum_error >= -1.0, "power phase off by more than 1 LSB");
        check(mod_after_ratio - target_mod <= 1.0 && mod_after_ratio - target_mod >= -1.0, "ratio phase off by more than 1 LSB");
      end
      balanced_bias = target_bias + 2.0*(target_mod - mod_code);
      $display("    final bias %0d vs balanced bias %0.2f (error %0.2f), vs target bias error %0.2f, mod error %0.2f",
        bias_code, balanced_bias, bias_code - balanced_bias, bias_code - target_bias, mod_code - target_mod);
      check(bias_code - balanced_bias <= 1.0 && bias_code - balanced_bias >= -1.0, "final bias off by more than 1 LSB");
      check(mod_code - target_mod <= 1.0 && mod_code - target_mod >= -1.0, "final mod off by more than 1 LSB");
      check(lock_time - cal_rise <= 60*40, "search longer than 60 periods");
    end
  endtask

  task automatic fresh_reset(input [5:0] bias_start, input [5:0] mod_start);
    begin
      cal = 0; clock_on = 0; #100;
      rst_n = 0; bias_init = bias_start; mod_init = mod_start; #50;
      check(bias_code === bias_start && mod_code === mod_start, "reset codes");
      check({txcal, calsel, ermode, intrst, hold, locked, at_limit} === 7'b0001000, "reset flags");
      rst_n = 1; #30; clock_on = 1; repeat (4) @(posedge clk);
      check(bias_code === bias_start && mod_code === mod_start, "codes after reset release");
    end
  endtask

  integer db, dm, trial, seed = 7;
  reg [5:0] saved_bias, saved_mod;
  initial begin
    // RESET WITHOUT CLOCK
    #5; rst_n = 0; cal = 0;
    bias_init = 6'd33; mod_init = 6'd21; #10;
    $display("reset, no clock: BIAS_CODE=%b MOD_CODE=%b TXCAL=%b CALSEL=%b ERMODE=%b INTRST=%b HOLD=%b LOCKED=%b AT_LIMIT=%b",
      bias_code, mod_code, txcal, calsel, ermode, intrst, hold, locked, at_limit);
    check(^{bias_code, mod_code, txcal, calsel, ermode, intrst, hold, locked, at_limit} !== 1'bx, "X after reset");

    // LANDING FROM 8 LSB OFF
    for (db = -8; db <= 8; db = db + 16)
      for (dm = -8; dm <= 8; dm = dm + 16) begin
        target_bias = 30.3; target_mod = 20.6;
        fresh_reset(30 + db, 21 + dm);
        log_enable = (db == -8 && dm == 8); $display("start %0d/%0d", 30+db, 21+dm);
        run_window(80);
        log_enable = 0;
        check_landing("start 8 off", 1'b0);
        cal = 0; #100;
      end
    target_bias = 12.7; target_mod = 40.2;
    fresh_reset(21, 32); run_window(80); check_landing("start 21/32", 0); cal = 0; #100;
    target_bias = 44.5; target_mod = 9.8;
    fresh_reset(36, 18); run_window(80); check_landing("start 36/18", 0); cal = 0; #100;

    // RANDOM TARGETS, STARTS UP TO 8 LSB OFF
    for (trial = 0; trial < 40; trial = trial + 1) begin
      target_bias = 12.0 + ($urandom(seed) % 3600) / 100.0;
      target_mod  = 12.0 + ($urandom(seed) % 3600) / 100.0;
      fresh_reset($rtoi(target_bias + 0.5) + ($urandom(seed) % 17) - 8,
                  $rtoi(target_mod + 0.5) + ($urandom(seed) % 17) - 8);
      run_window(80); check_landing("random", 0); cal = 0; #100;
    end

    // AT_LIMIT, bias stops at 63 in the power phase and the trim recovers
    target_bias = 49.6; target_mod = 20.3;
    fresh_reset(42, 12); run_window(80); check_landing("limit at 63", 1'b1); cal = 0; #100;
    // AT_LIMIT, bias stops at 0
    target_bias = 10.4; target_mod = 20.3;
    fresh_reset(2, 28); run_window(80); check_landing("limit at 0", 1'b1); cal = 0; #100;
    // AT_LIMIT, ratio trade cut to fit
    target_bias = 66.0; target_mod = 10.0;
    fresh_reset(58, 18); run_window(80);
    $display("cut trade: final %0d/%0d  AT_LIMIT %b", bias_code, mod_code, at_limit);
    check(at_limit === 1'b1, "cut trade sets AT_LIMIT");
    check(bias_code == 62 && mod_code == 12, "cut trade stays on the 1:2 line");
    cal = 0; #100;

    // SECOND WINDOW AFTER CLOCK STOPPED MID-SEARCH
    target_bias = 30.3; target_mod = 20.6;
    fresh_reset(22, 13); run_window(80); check_landing("first window", 0);
    target_bias = 35.2; target_mod = 17.3;
    @(posedge clk); #7; cal = 1;
    saved_bias = dut.bias_committed; saved_mod = dut.mod_committed;
    repeat (30) @(posedge clk);
    #10; clock_on = 0; #200;
    $display("clock stopped mid-search: codes on pins %0d/%0d, working %0d/%0d", bias_code, mod_code, dut.bias_working, dut.mod_working);
    cal = 0; #5;
    $display("CAL low, clock stopped: codes %0d/%0d CALSEL=%b INTRST=%b TXCAL=%b ERMODE=%b HOLD=%b", bias_code, mod_code, calsel, intrst, txcal, ermode, hold);
    check(bias_code == saved_bias && mod_code == saved_mod, "cut window keeps committed codes with clock stopped");
    check(calsel === 0 && intrst === 1 && txcal === 0 && ermode === 0 && hold === 0, "search state cleared without clock");
    #500; clock_on = 1; repeat (5) @(posedge clk);
    run_window(80); check_landing("second window", 0);
    cal = 0; #100;

    // WINDOW CUT SHORT WITH CLOCK RUNNING
    target_bias = 20.2; target_mod = 30.1;
    saved_bias = dut.bias_committed; saved_mod = dut.mod_committed;
    @(posedge clk); #7; cal = 1;
    repeat (25) @(posedge clk);
    #3 cal = 0; #1;
    $display("window cut short: codes %0d/%0d (committed %0d/%0d)", bias_code, mod_code, dut.bias_committed, dut.mod_committed);
    check(bias_code == saved_bias && mod_code == saved_mod, "cut window keeps committed codes");
    repeat (5) @(posedge clk);
    check(bias_code == saved_bias && mod_code == saved_mod && intrst === 1 && calsel === 0, "idle after cut window");

    $display("code loads counted %0d", code_loads);
    if (errors == 0) $display("PASS"); else $display("FAILED with %0d errors", errors);
    $finish;
  end
endmodule
