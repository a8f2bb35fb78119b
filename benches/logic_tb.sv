// Self-checking testbench of the calibration sequencer in closed loop with the model's plant.
`timescale 1ns/1ps

module logic_tb;

  localparam real    PERIOD = 40.0;        // 25 MHz
  localparam integer WAKE_PERIODS = 80;    // 3.2 us

  // DESIGN AND PLANT
  reg        clk = 1'b0;
  reg        clock_on = 1'b0;
  reg        rst_n;
  reg        cal;
  reg        sleep = 1'b0;
  reg  [5:0] bias_init = 6'd0;
  reg  [5:0] mod_init = 6'd0;
  wire [5:0] bias_code, mod_code;
  wire       cmp, txcal, calsel, ermode, intrst, hold, locked, at_limit, ready;

  sequencer dut (
      .CLK       (clk),
      .RST_N     (rst_n),
      .CAL       (cal),
      .CMP       (cmp),
      .SLEEP     (sleep),
      .BIAS_INIT (bias_init),
      .MOD_INIT  (mod_init),
      .BIAS_CODE (bias_code),
      .MOD_CODE  (mod_code),
      .TXCAL     (txcal),
      .CALSEL    (calsel),
      .ERMODE    (ermode),
      .INTRST    (intrst),
      .HOLD      (hold),
      .LOCKED    (locked),
      .AT_LIMIT  (at_limit),
      .READY     (ready)
  );

  duiker_beam_plant plant (
      .CLK       (clk),
      .BIAS_CODE (bias_code),
      .MOD_CODE  (mod_code),
      .TXCAL     (txcal),
      .CALSEL    (calsel),
      .ERMODE    (ermode),
      .INTRST    (intrst),
      .HOLD      (hold),
      .CMP       (cmp)
  );

  // CLK keeps whichever level it has when clock_on falls.
  always #(PERIOD / 2.0) if (clock_on) clk = ~clk;

  // CHECKS
  integer failures = 0;
  string  case_name = "setup";
  reg     watching = 1'b0;

  task automatic check(input bit condition, input string what);
    if (!condition) begin
      failures = failures + 1;
      $display("FAIL %0.1f ns: %0s: %0s", $realtime, case_name, what);
    end
  endtask

  task automatic begin_case(input string name);
    case_name = name;
    $display("\nCASE %0s", name);
  endtask

  function automatic real magnitude(input real value);
    magnitude = (value < 0.0) ? -value : value;
  endfunction

  function automatic integer smallest(input integer first, input integer second, input integer third);
    smallest = first;
    if (second < smallest) smallest = second;
    if (third < smallest) smallest = third;
  endfunction

  // PLANT ERRORS
  // One CLK-low half of the detection chain, as the plant integrates it.
  function automatic real half_error(input data, input ratio_mode, input integer bias,
                                     input integer modulation);
    half_error = plant.chain_mv(data, ratio_mode, bias, modulation);
  endfunction

  // One period at each data level, positive when the light is too high.
  function automatic real power_error(input integer bias, input integer modulation);
    power_error = half_error(1'b1, 1'b0, bias, modulation) + half_error(1'b0, 1'b0, bias, modulation);
  endfunction

  function automatic real ratio_error(input integer bias, input integer modulation);
    ratio_error = half_error(1'b1, 1'b1, bias, modulation) + half_error(1'b0, 1'b1, bias, modulation);
  endfunction

  function automatic real phase_error(input integer phase, input integer bias, input integer modulation);
    phase_error = (phase == 1) ? ratio_error(bias, modulation) : power_error(bias, modulation);
  endfunction

  // BRUTE FORCE OVER THE CODE TABLE
  function automatic integer nearest_bias(input integer modulation);
    integer code;
    begin
      nearest_bias = 0;
      for (code = 1; code < 64; code = code + 1)
        if (magnitude(power_error(code, modulation)) < magnitude(power_error(nearest_bias, modulation)))
          nearest_bias = code;
    end
  endfunction

  function automatic integer nearest_mod(input integer bias);
    integer code;
    begin
      nearest_mod = 0;
      for (code = 1; code < 64; code = code + 1)
        if (magnitude(ratio_error(bias, code)) < magnitude(ratio_error(bias, nearest_mod)))
          nearest_mod = code;
    end
  endfunction

  // Code where the error crosses zero, interpolated between the two codes around it (-1 if none).
  function automatic real crossing_bias(input integer modulation);
    integer code;
    real below, above;
    begin
      crossing_bias = -1.0;
      for (code = 0; code < 63; code = code + 1) begin
        below = power_error(code, modulation);
        above = power_error(code + 1, modulation);
        if (below <= 0.0 && above > 0.0)
          crossing_bias = code + below / (below - above);
      end
    end
  endfunction

  function automatic real crossing_mod(input integer bias);
    integer code;
    real below, above;
    begin
      crossing_mod = -1.0;
      for (code = 0; code < 63; code = code + 1) begin
        below = ratio_error(bias, code);
        above = ratio_error(bias, code + 1);
        if (below <= 0.0 && above > 0.0)
          crossing_mod = code + below / (below - above);
      end
    end
  endfunction

  // One of the two codes around the target: the error changes sign towards a neighbour.
  function automatic bit around_power(input integer bias, input integer modulation);
    real here;
    begin
      here = power_error(bias, modulation);
      around_power = (bias > 0 && here * power_error(bias - 1, modulation) <= 0.0)
                  || (bias < 63 && here * power_error(bias + 1, modulation) <= 0.0);
    end
  endfunction

  // Neighbours of a ratio code lie one trade away.
  function automatic bit around_ratio(input integer bias, input integer modulation);
    real here;
    begin
      here = ratio_error(bias, modulation);
      around_ratio = (modulation < 63 && bias >= 2
                      && here * ratio_error(bias - 2, modulation + 1) <= 0.0)
                  || (modulation > 0 && bias <= 61
                      && here * ratio_error(bias + 2, modulation - 1) <= 0.0);
    end
  endfunction

  task automatic find_lock(output integer bias, output integer modulation);
    begin
      bias = 40;
      modulation = 40;
      repeat (3) begin
        modulation = nearest_mod(bias);
        bias = nearest_bias(modulation);
      end
    end
  endtask

  // PLANT SETTINGS
  task automatic set_dacs(input real bias_gain, input real bias_shift_ma, input real mod_gain,
                          input real mod_shift_ma);
    integer code;
    for (code = 0; code < 64; code = code + 1) begin
      plant.bias_ma[code]       = bias_gain * 0.05 * code + bias_shift_ma;
      plant.modulation_ma[code] = mod_gain * 0.2 * code + mod_shift_ma;
    end
  endtask

  task automatic shift_bias_dac(input real shift_ma);
    integer code;
    for (code = 0; code < 64; code = code + 1)
      plant.bias_ma[code] = plant.bias_ma[code] + shift_ma;
  endtask

  task automatic nominal_plant;
    begin
      set_dacs(1.0, 0.0, 1.0, 0.0);
      plant.reference_low_ua    = 200.0 / 11.0;
      plant.reference_high_ua   = 2000.0 / 11.0;
      plant.transimpedance_kohm = 5.0;
      plant.tia_offset_mv       = 0.0;
      plant.temperature         = 25.0;
      plant.aging               = 0.0;
    end
  endtask

  // SCHEDULE
  // Decisions count from 1: power 1 to 7, ratio 8 to 13, trim 14 to 18.
  function automatic integer phase_at(input integer decision);
    phase_at = (decision <= 7) ? 0 : (decision <= 13) ? 1 : 2;
  endfunction

  function automatic bit switch_at(input integer decision);
    switch_at = (decision == 6 || decision == 12 || decision == 17);
  endfunction

  function automatic bit pick_at(input integer decision);
    pick_at = (decision == 7 || decision == 13 || decision == 18);
  endfunction

  function automatic integer step_at(input integer decision);
    case (decision)
      1:         step_at = 16;
      2, 8:      step_at = 8;
      3, 9, 14:  step_at = 4;
      4, 10, 15: step_at = 2;
      5, 6, 11,
      12, 16, 17: step_at = 1;
      default:   step_at = 0;
    endcase
  endfunction

  // PROTOCOL MONITOR
  // Each decision is rebuilt from the pins. A measured period is a CLK-low half with CALSEL high
  // and INTRST and HOLD low, and the strobe is the rising edge that ends the second of them.
  reg     window_open = 1'b0;
  reg     half_measured = 1'b0;
  reg     load_expected = 1'b0;
  reg     load_edge = 1'b0;
  reg     settling = 1'b0;
  reg     expected_limit = 1'b0;
  reg     verbose = 1'b0;            // print every nearer-code choice
  reg     calsel_before, txcal_before;
  integer decisions = 0;
  integer measured = 0;
  integer loads = 0;
  integer hold_pulses = 0;
  integer rises_since_cal = 0;
  integer rises_since_strobe = 0;
  integer window_bias, window_mod;         // codes on the pins when CAL rose
  integer committed_bias, committed_mod;   // codes of the last completed search
  integer half_bias [0:1];
  integer half_mod [0:1];
  reg     half_data [0:1];
  reg     half_ratio [0:1];
  real    half_sum = 0.0;
  integer seen_bias [1:18];
  integer seen_mod [1:18];
  real    seen_sum [1:18];
  integer picked_bias [0:2];
  integer picked_mod [0:2];
  reg     phase_limit [0:2];
  reg     phase_around [0:2];          // phase ended next to its own target
  reg     phase_cut [0:2];             // a step of the phase was shortened at a limit
  real    last_rise = -1.0;
  real    last_fall = -1.0;
  real    last_strobe = -1.0;
  real    last_load = -1.0;
  real    last_cal_fall = -1.0;
  real    last_cal_rise = -1.0;
  real    last_reset_fall = -1.0;
  real    last_release = -1.0;
  real    last_sleep_rise = -1.0;
  real    last_sleep_fall = -1.0;
  real    last_ready_rise = -1.0;
  integer rises_since_release = 0;
  integer rises_since_wake = 0;
  reg     status_locked = 1'b0;        // status of the last completed search
  reg     status_limit = 1'b0;
  real    cal_rise_time = 0.0;
  real    lock_time = 0.0;
  real    hold_rise = 0.0;
  real    shortest_settle = 1.0e9;

  always @(negedge clk) begin
    last_fall     = $realtime;
    load_edge     = load_expected;
    load_expected = 1'b0;
    #1;
    if (watching) begin
      if (load_edge && window_open)
        check_load;
      half_measured = window_open && calsel === 1'b1 && intrst === 1'b0 && hold === 1'b0;
      if (half_measured)
        record_half;
      if (rst_n === 1'b1)
        check_quiet;
    end
  end

  always @(posedge clk) begin
    last_rise     = $realtime;
    calsel_before = calsel;
    txcal_before  = txcal;
    rises_since_release = rises_since_release + 1;
    rises_since_wake    = rises_since_wake + 1;
    if (watching) begin
      if (cal === 1'b1)
        rises_since_cal = rises_since_cal + 1;
      if (window_open) begin
        rises_since_strobe = rises_since_strobe + 1;
        if (half_measured) begin
          measured = measured + 1;
          if (measured == 2)
            strobe;
        end
      end
      half_measured = 1'b0;
      #1;
      if (calsel_before === 1'b1 && calsel === 1'b1)
        check(txcal === ~txcal_before, "TXCAL did not toggle at a CLK rising edge");
      if (rst_n === 1'b1)
        check_quiet;
    end
  end

  task automatic record_half;
    begin
      check(decisions < 18, "a period was measured after the search ended");
      if (settling) begin
        if (last_fall - last_load < shortest_settle)
          shortest_settle = last_fall - last_load;
        check(last_fall - last_load >= PERIOD,
              $sformatf("codes loaded only %0.1f ns before a measured period", last_fall - last_load));
        settling = 1'b0;
      end
      if (measured < 2) begin
        half_bias[measured]  = bias_code;
        half_mod[measured]   = mod_code;
        half_data[measured]  = txcal;
        half_ratio[measured] = ermode;
        half_sum = half_sum + half_error(txcal, ermode, bias_code, mod_code);
      end
    end
  endtask

  task automatic strobe;
    integer decision;
    begin
      decisions = decisions + 1;
      decision  = decisions;
      measured  = 0;
      check(rises_since_strobe == 3,
            $sformatf("decision %0d strobed %0d CLK periods after the one before", decision,
                      rises_since_strobe));
      rises_since_strobe = 0;
      check(half_bias[0] == half_bias[1] && half_mod[0] == half_mod[1],
            $sformatf("decision %0d: codes changed between its measured periods", decision));
      check(half_data[0] !== half_data[1],
            $sformatf("decision %0d: both measured periods at one TXCAL level", decision));
      check(half_ratio[0] === half_ratio[1] && half_ratio[0] === (phase_at(decision) == 1),
            $sformatf("decision %0d: ERMODE %b %b in its measured periods", decision,
                      half_ratio[0], half_ratio[1]));
      if (decision == 1)
        check(half_bias[0] == window_bias && half_mod[0] == window_mod,
              $sformatf("the search started from %0d/%0d, not from the codes in use %0d/%0d",
                        half_bias[0], half_mod[0], window_bias, window_mod));
      if (decision <= 18) begin
        seen_bias[decision] = half_bias[1];
        seen_mod[decision]  = half_mod[1];
        seen_sum[decision]  = half_sum;
      end
      half_sum      = 0.0;
      last_strobe   = $realtime;
      load_expected = 1'b1;
    end
  endtask

  // Runs at the falling edge after a strobe, once the new codes are on the pins.
  task automatic check_load;
    integer decision, phase, step, amount, bias, modulation, expect_bias, expect_mod;
    real    first_error, second_error;
    bit     high, ended_at_limit;
    begin
      decision = decisions;
      loads    = loads + 1;
      last_load = last_fall;
      settling = 1'b1;
      phase = phase_at(decision);
      bias  = seen_bias[decision];
      modulation  = seen_mod[decision];
      expect_bias = bias;
      expect_mod  = modulation;

      if (switch_at(decision))
        check(hold === 1'b1 && intrst === 1'b0,
              $sformatf("decision %0d: integrator not held for the second code", decision));
      else
        check(hold === 1'b0 && intrst === 1'b1,
              $sformatf("decision %0d: integrator not reset while the codes settle", decision));

      begin
        if (pick_at(decision)) begin
          // Nearer code
          first_error  = phase_error(phase, seen_bias[decision - 1], seen_mod[decision - 1]);
          second_error = phase_error(phase, bias, modulation);
          if (magnitude(first_error) < magnitude(second_error)) begin
            expect_bias = seen_bias[decision - 1];
            expect_mod  = seen_mod[decision - 1];
          end
          // A near tie may go either way.
          if (magnitude(magnitude(first_error) - magnitude(second_error))
              <= 1e-6 * (magnitude(first_error) + magnitude(second_error))
              && ((bias_code == bias && mod_code == modulation)
                  || (bias_code == seen_bias[decision - 1] && mod_code == seen_mod[decision - 1]))) begin
            expect_bias = bias_code;
            expect_mod  = mod_code;
          end
          if (verbose)
            $display("  %0s choice between %0d/%0d and %0d/%0d (errors %0.3f and %0.3f): %0d/%0d",
                   phase == 0 ? "power" : phase == 1 ? "ratio" : "trim",
                   seen_bias[decision - 1], seen_mod[decision - 1], bias, modulation,
                   first_error, second_error, bias_code, mod_code);

          // Limit flag
          // Only a switch that could not move leaves the target beyond both codes.
          high = (seen_sum[decision - 1] + seen_sum[decision]) > 0.0;
          if (phase == 1)
            ended_at_limit = high ? (expect_mod == 0 || expect_bias > 61)
                                  : (expect_mod == 63 || expect_bias < 2);
          else
            ended_at_limit = high ? (expect_bias == 0) : (expect_bias == 63);
          if (seen_bias[decision - 1] != bias || seen_mod[decision - 1] != modulation)
            ended_at_limit = 1'b0;
          phase_limit[phase] = ended_at_limit;
          if (ended_at_limit)
            expected_limit = 1'b1;
          picked_bias[phase] = bias_code;
          picked_mod[phase]  = mod_code;
          phase_around[phase] = (phase == 1) ? around_ratio(bias_code, mod_code)
                                             : around_power(bias_code, mod_code);
        end else begin
          // Step, or the switch's move of one more LSB or trade
          step = step_at(decision);
          high = seen_sum[decision] > 0.0;
          if (phase == 1) begin
            if (high) begin
              amount      = smallest(step, modulation, (63 - bias) / 2);
              expect_mod  = modulation - amount;
              expect_bias = bias + 2 * amount;
            end else begin
              amount      = smallest(step, 63 - modulation, bias / 2);
              expect_mod  = modulation + amount;
              expect_bias = bias - 2 * amount;
            end
          end else begin
            amount      = high ? smallest(step, bias, 64) : smallest(step, 63 - bias, 64);
            expect_bias = high ? bias - amount : bias + amount;
          end
          if (amount < step)
            phase_cut[phase] = 1'b1;
        end
      end

      check(bias_code == expect_bias && mod_code == expect_mod,
            $sformatf("decision %0d loaded %0d/%0d, expected %0d/%0d", decision, bias_code,
                      mod_code, expect_bias, expect_mod));
      check(ermode === (decision >= 7 && decision <= 12),
            $sformatf("decision %0d: ERMODE %b for the next decision", decision, ermode));

      // Status
      // Only the commit writes it, with the limits of this pass alone.
      if (decision == 18) begin
        lock_time      = last_fall;
        committed_bias = bias_code;
        committed_mod  = mod_code;
        status_locked  = 1'b1;
        status_limit   = expected_limit;
        check(locked === 1'b1, "LOCKED low after the search");
        check(at_limit === expected_limit,
              $sformatf("AT_LIMIT %b at the commit, expected %b", at_limit, expected_limit));
      end else begin
        check(locked === status_locked && at_limit === status_limit,
              $sformatf("decision %0d: LOCKED %b AT_LIMIT %b during the search, the last commit left %b %b",
                        decision, locked, at_limit, status_locked, status_limit));
      end
    end
  endtask

  // Outputs between decisions and outside windows
  task automatic check_quiet;
    begin
      check((^{bias_code, mod_code, txcal, calsel, ermode, intrst, hold, locked, at_limit, ready}) !== 1'bx,
            "an output is unknown");
      check(locked === status_locked && at_limit === status_limit,
            $sformatf("LOCKED %b AT_LIMIT %b, the last commit left %b %b", locked, at_limit,
                      status_locked, status_limit));
      if (sleep === 1'b1)
        check(ready === 1'b0, "READY high with SLEEP high");
      if (ready !== 1'b1)
        check(calsel === 1'b0 && txcal === 1'b0 && ermode === 1'b0 && hold === 1'b0 && intrst === 1'b1,
              $sformatf("CALSEL %b TXCAL %b ERMODE %b HOLD %b INTRST %b with READY low", calsel,
                        txcal, ermode, hold, intrst));
      if (calsel === 1'b1)
        check(cal === 1'b1, "CALSEL high with CAL low");
      if (!window_open)
        check(calsel === 1'b0 && txcal === 1'b0, "CALSEL or TXCAL high outside a window");
      if (!window_open || loads == 18)
        check(intrst === 1'b1 && hold === 1'b0 && ermode === 1'b0,
              "integrator not reset outside a search");
    end
  endtask

  always @(posedge calsel) if (watching) begin
    check(cal === 1'b1 && rises_since_cal == 2 && $realtime == last_rise,
          $sformatf("CALSEL rose %0d CLK rising edges after CAL", rises_since_cal));
    check(ready === 1'b1 && last_cal_rise > last_ready_rise,
          "a window opened without a CAL rising edge seen with READY high");
    window_open        = 1'b1;
    rises_since_strobe = 0;
    measured           = 0;
    half_sum           = 0.0;
  end

  always @(negedge calsel) if (watching) begin
    check(cut_now() || $realtime == last_reset_fall, "CALSEL fell with CAL high");
    window_open = 1'b0;
  end

  always @(bias_code or mod_code) if (watching && rst_n === 1'b1)
    check(($realtime == last_fall && load_edge && window_open) || cut_now(),
          $sformatf("codes changed to %0d/%0d away from a load edge", bias_code, mod_code));

  always @(posedge hold) if (watching) begin
    hold_pulses = hold_pulses + 1;
    hold_rise   = $realtime;
    check($realtime == last_strobe && switch_at(decisions),
          $sformatf("HOLD rose after decision %0d, not at the strobe of a nearer-code choice",
                    decisions));
  end

  always @(negedge hold) if (watching)
    check(($realtime == last_rise && $realtime - hold_rise == PERIOD)
          || cut_now() || $realtime == last_reset_fall,
          $sformatf("HOLD high for %0.1f ns", $realtime - hold_rise));

  always @(intrst) if (watching && rst_n === 1'b1)
    check($realtime == last_rise || $realtime == last_fall || cut_now(),
          "INTRST changed away from a CLK edge");

  always @(txcal) if (watching && rst_n === 1'b1)
    check($realtime == last_rise || cut_now(), "TXCAL changed away from a CLK rising edge");

  always @(ermode) if (watching && rst_n === 1'b1)
    check(($realtime == last_fall && load_edge) || cut_now(),
          "ERMODE changed away from a load edge");

  always @(locked) if (watching && rst_n === 1'b1)
    check($realtime == last_fall && locked === 1'b1 && load_edge && decisions == 18,
          "LOCKED changed other than at the commit of a search");

  always @(at_limit) if (watching && rst_n === 1'b1)
    check($realtime == last_fall && load_edge && decisions == 18,
          "AT_LIMIT changed other than at the commit of a search");

  // RESET AND STANDBY
  // A reset clears the status. READY follows the reset release by two CLK rising edges, or ends
  // the wake count that starts when SLEEP falls. Every SLEEP edge of the bench lies between CLK
  // edges, so the count must be exact.
  always @(negedge rst_n) begin
    last_reset_fall = $realtime;
    status_locked   = 1'b0;
    status_limit    = 1'b0;
  end

  always @(posedge rst_n) begin
    last_release        = $realtime;
    rises_since_release = 0;
  end

  always @(posedge sleep)
    last_sleep_rise = $realtime;

  always @(negedge sleep) begin
    last_sleep_fall  = $realtime;
    rises_since_wake = 0;
  end

  always @(posedge ready) if (watching) begin
    last_ready_rise = $realtime;
    check(sleep === 1'b0 && rst_n === 1'b1, "READY rose with SLEEP high or in reset");
    check($realtime == last_rise, "READY rose away from a CLK rising edge");
    if (last_sleep_fall > last_release)
      check(rises_since_wake == WAKE_PERIODS,
            $sformatf("READY rose %0d CLK rising edges after SLEEP fell", rises_since_wake));
    else
      check(rises_since_release == 2,
            $sformatf("READY rose %0d CLK rising edges after the reset release", rises_since_release));
  end

  always @(negedge ready) if (watching)
    check($realtime == last_sleep_rise || $realtime == last_reset_fall,
          "READY fell without SLEEP or a reset");

  // A window cut short by CAL falling or SLEEP rising
  function automatic bit cut_now();
    cut_now = ($realtime == last_cal_fall || $realtime == last_sleep_rise);
  endfunction

  // CLOCK AND WINDOW CONTROL
  task automatic stop_clock;
    if (clock_on) begin
      @(negedge clk);
      #5;
      clock_on = 1'b0;
    end
  endtask

  task automatic start_clock;
    clock_on = 1'b1;
  endtask

  task automatic raise_cal;
    integer phase;
    begin
      window_bias     = bias_code;
      window_mod      = mod_code;
      decisions       = 0;
      loads           = 0;
      measured        = 0;
      hold_pulses     = 0;
      half_sum        = 0.0;
      expected_limit  = 1'b0;
      rises_since_cal = 0;
      shortest_settle = 1.0e9;
      for (phase = 0; phase < 3; phase = phase + 1) begin
        phase_limit[phase] = 1'b0;
        phase_around[phase] = 1'b0;
        phase_cut[phase] = 1'b0;
        picked_bias[phase] = -1;
        picked_mod[phase]  = -1;
      end
      cal_rise_time = $realtime;
      last_cal_rise = $realtime;
      cal = 1'b1;
    end
  endtask

  task automatic open_window;
    begin
      @(posedge clk);
      #7;
      raise_cal;
    end
  endtask

  // CAL falls with or without a clock. The search state must clear at once and the pins must
  // show the codes of the last completed search.
  task automatic drop_cal;
    begin
      last_cal_fall = $realtime;
      cal           = 1'b0;
      window_open   = 1'b0;
      half_measured = 1'b0;
      load_expected = 1'b0;
      settling      = 1'b0;
      #0.1;
      check(calsel === 1'b0 && intrst === 1'b1 && txcal === 1'b0 && ermode === 1'b0 && hold === 1'b0,
            $sformatf("search state after CAL fell: CALSEL %b INTRST %b TXCAL %b ERMODE %b HOLD %b",
                      calsel, intrst, txcal, ermode, hold));
      check(bias_code == committed_bias && mod_code == committed_mod,
            $sformatf("codes %0d/%0d after CAL fell, last completed %0d/%0d", bias_code, mod_code,
                      committed_bias, committed_mod));
    end
  endtask

  task automatic close_window;
    begin
      @(posedge clk);
      #7;
      drop_cal;
    end
  endtask

  // SLEEP rises with or without a clock. Like CAL falling, it must end any search at once, and
  // the codes and status of the last completed search must stay.
  task automatic enter_sleep;
    begin
      sleep         = 1'b1;
      window_open   = 1'b0;
      half_measured = 1'b0;
      load_expected = 1'b0;
      settling      = 1'b0;
      #0.1;
      check(ready === 1'b0, "READY high after SLEEP rose");
      check(calsel === 1'b0 && intrst === 1'b1 && txcal === 1'b0 && ermode === 1'b0 && hold === 1'b0,
            $sformatf("search state after SLEEP rose: CALSEL %b INTRST %b TXCAL %b ERMODE %b HOLD %b",
                      calsel, intrst, txcal, ermode, hold));
      check(bias_code == committed_bias && mod_code == committed_mod,
            $sformatf("codes %0d/%0d after SLEEP rose, last completed %0d/%0d", bias_code, mod_code,
                      committed_bias, committed_mod));
      check(locked === status_locked && at_limit === status_limit,
            $sformatf("LOCKED %b AT_LIMIT %b after SLEEP rose, the last commit left %b %b", locked,
                      at_limit, status_locked, status_limit));
    end
  endtask

  // SLEEP falls 13 ns after a CLK rising edge, and READY must follow within the wake count.
  task automatic leave_sleep;
    begin
      if (clock_on) begin
        @(posedge clk);
        #13;
      end
      sleep = 1'b0;
      wait_ready;
    end
  endtask

  task automatic wait_ready;
    integer rises;
    begin
      for (rises = 0; rises < WAKE_PERIODS + 5 && ready !== 1'b1; rises = rises + 1) begin
        @(posedge clk);
        #1;
      end
      check(ready === 1'b1, $sformatf("READY low %0d CLK periods after SLEEP fell", rises));
    end
  endtask

  // No window may open for a while with CAL high.
  task automatic expect_no_window(input integer periods, input string when);
    integer rises;
    bit     opened;
    begin
      opened = 1'b0;
      for (rises = 0; rises < periods; rises = rises + 1) begin
        @(posedge clk);
        #1;
        if (calsel !== 1'b0 || window_open)
          opened = 1'b1;
      end
      check(cal === 1'b1 && !opened, $sformatf("a window opened %0s", when));
    end
  endtask

  // Bounded waits, so that a broken sequencer fails checks instead of hanging the bench.
  // wait_loads returns 2 ns after the load edge, wait_strobes 1 ns after the strobe.
  task automatic wait_loads(input integer count, input integer periods);
    integer falls;
    begin
      for (falls = 0; falls < periods && loads < count; falls = falls + 1) begin
        @(negedge clk);
        #2;
      end
      check(loads >= count, $sformatf("only %0d of %0d decisions within %0d CLK periods", loads,
                                      count, periods));
    end
  endtask

  task automatic wait_strobes(input integer count, input integer periods);
    integer rises;
    begin
      for (rises = 0; rises < periods && decisions < count; rises = rises + 1) begin
        @(posedge clk);
        #1;
      end
      check(decisions >= count, $sformatf("only %0d of %0d strobes within %0d CLK periods",
                                          decisions, count, periods));
    end
  endtask

  task automatic wait_search;
    begin
      wait_loads(18, 80);
      repeat (2) @(posedge clk);
    end
  endtask

  task automatic run_window;
    begin
      open_window;
      wait_search;
    end
  endtask

  // Reset with CLK stopped, then four CLK periods with CAL low.
  task automatic reset_to(input integer bias, input integer modulation);
    begin
      stop_clock;
      if (cal === 1'b1)
        drop_cal;
      last_reset_fall = $realtime;
      rst_n     = 1'b0;
      bias_init = bias;
      mod_init  = modulation;
      #50;
      check(bias_code === bias_init && mod_code === mod_init,
            $sformatf("codes %0d/%0d in reset, INIT %0d/%0d", bias_code, mod_code, bias_init, mod_init));
      check({txcal, calsel, ermode, intrst, hold, locked, at_limit, ready} === 8'b00010000,
            $sformatf("TXCAL CALSEL ERMODE INTRST HOLD LOCKED AT_LIMIT READY %b in reset",
                      {txcal, calsel, ermode, intrst, hold, locked, at_limit, ready}));
      committed_bias = bias_init;
      committed_mod  = mod_init;
      expected_limit = 1'b0;
      rst_n = 1'b1;
      #30;
      start_clock;
      repeat (4) @(posedge clk);
      check(bias_code === bias_init && mod_code === mod_init, "codes after reset release");
      check(ready === ~sleep, $sformatf("READY %b after reset release with SLEEP %b", ready, sleep));
    end
  endtask

  // LOCK FIGURES
  integer locks_judged = 0;
  integer bias_nearest = 0;
  integer mod_nearest = 0;
  real    worst_ratio_db = 0.0;
  real    worst_monitor_ua = 0.0;

  // Every phase that did not end at a limit must end on one of the two codes around its own
  // target, and the lock must meet the mean and ratio rows. AT_LIMIT is expected only where the
  // first phase needs bias beyond the DAC at the starting modulation code.
  // A window that ends with the bias held at 63: the bias DAC at 75% of its full scale, 85 C and
  // 10% aging want bias beyond 63.
  task automatic window_at_bias_limit;
    integer bias, modulation;
    nominal_plant;
    plant.temperature = 85.0;
    plant.aging = 0.1;
    set_dacs(0.75, 0.0, 1.0, 0.0);
    find_lock(bias, modulation);
    reset_to(50, modulation);
    run_window;
  endtask

  task automatic check_lock(input string label);
    integer bias, modulation, best_bias, best_mod, phase;
    real    monitor, ratio, periods;
    bit     limit_expected;
    begin
      bias           = bias_code;
      modulation     = mod_code;
      periods        = (lock_time - cal_rise_time) / PERIOD;
      monitor        = plant.mean_monitor_ua(bias, modulation);
      ratio          = plant.ratio_db(bias, modulation);
      best_mod       = nearest_mod(bias);
      best_bias      = nearest_bias(modulation);
      limit_expected = power_beyond_dac(window_mod);
      $display("  %0s: from %0d/%0d to %0d/%0d (nearest %0d/%0d), %0.2f uA, %0.2f dB, AT_LIMIT %b, done after %0.2f periods",
               label, window_bias, window_mod, bias, modulation, best_bias, best_mod, monitor,
               ratio, at_limit, periods);
      if (limit_expected)
        $display("    bias beyond the DAC at modulation code %0d in the first phase", window_mod);
      check(loads == 18, $sformatf("%0s: search did not finish", label));
      check(locked === 1'b1, $sformatf("%0s: LOCKED low", label));
      check(periods <= 64.0, $sformatf("%0s: search done after %0.2f periods", label, periods));
      check(at_limit === limit_expected,
            $sformatf("%0s: AT_LIMIT %b, expected %b", label, at_limit, limit_expected));
      check(magnitude(monitor - 100.0) <= 5.0,
            $sformatf("%0s: mean monitor current %0.2f uA", label, monitor));
      check(magnitude(ratio - 10.0) <= 1.0, $sformatf("%0s: extinction ratio %0.2f dB", label, ratio));
      for (phase = 0; phase < 3; phase = phase + 1)
        if (!phase_limit[phase])
          check(phase_around[phase],
                $sformatf("%0s: %0s phase ended on %0d/%0d, not next to its target", label,
                          phase == 0 ? "power" : phase == 1 ? "ratio" : "trim",
                          picked_bias[phase], picked_mod[phase]));
      locks_judged = locks_judged + 1;
      if (bias == best_bias)
        bias_nearest = bias_nearest + 1;
      if (modulation == best_mod)
        mod_nearest = mod_nearest + 1;
      if (magnitude(ratio - 10.0) > worst_ratio_db)
        worst_ratio_db = magnitude(ratio - 10.0);
      if (magnitude(monitor - 100.0) > worst_monitor_ua)
        worst_monitor_ua = magnitude(monitor - 100.0);
    end
  endtask

  // True when no bias code reaches the power target at this modulation code.
  function automatic bit power_beyond_dac(input integer modulation);
    power_beyond_dac = power_error(63, modulation) < 0.0 || power_error(0, modulation) > 0.0;
  endfunction

  // STIMULUS
  integer lock_bias, lock_mod, start_bias, start_mod, bias_offset, mod_offset, index, trial;
  integer held_bias, held_mod, before_bias, before_mod;
  integer seed = 7;
  real    temperatures [0:2];
  real    target, shift_ma, offsets [0:3];
  integer expected_pick [0:3];

  initial begin
    #1;
    nominal_plant;
    temperatures[0] = -40.0;
    temperatures[1] = 25.0;
    temperatures[2] = 85.0;

    // FIRST RESET
    cal = 1'b0;
    rst_n = 1'b0;
    last_reset_fall = $realtime;
    #20;
    watching = 1'b1;
    find_lock(lock_bias, lock_mod);
    reset_to(lock_bias, lock_mod);

    // LOCK FROM 8 LSB OFF
    begin_case("1 lock from codes 8 LSB off at -40, 25 and 85 C");
    for (index = 0; index < 3; index = index + 1) begin
      nominal_plant;
      plant.temperature = temperatures[index];
      find_lock(lock_bias, lock_mod);
      $display("  %0.0f C: nearest codes %0d/%0d", temperatures[index], lock_bias, lock_mod);
      for (bias_offset = -8; bias_offset <= 8; bias_offset = bias_offset + 16)
        for (mod_offset = -8; mod_offset <= 8; mod_offset = mod_offset + 16) begin
          reset_to(lock_bias + bias_offset, lock_mod + mod_offset);
          run_window;
          check_lock($sformatf("%0.0f C, bias %0d, modulation %0d", temperatures[index],
                               bias_offset, mod_offset));
          close_window;
        end
    end

    // CLK STOPS WITH CAL
    begin_case("2 CLK stopping with CAL");
    nominal_plant;
    find_lock(lock_bias, lock_mod);
    reset_to(lock_bias - 8, lock_mod + 8);
    run_window;
    check_lock("25 C");
    @(negedge clk);
    #5;
    clock_on = 1'b0;
    drop_cal;
    $display("  after a completed search, CAL falls as CLK stops: codes %0d/%0d", bias_code, mod_code);
    #2000;
    check(bias_code == committed_bias && mod_code == committed_mod && locked === 1'b1,
          "codes or LOCKED moved with CLK stopped");

    // CAL falls in the ratio phase as CLK stops low.
    nominal_plant;
    plant.temperature = 85.0;
    start_clock;
    open_window;
    wait_loads(9, 40);
    #3;
    clock_on = 1'b0;
    $display("  ratio phase, CLK stops low: ERMODE %b, codes %0d/%0d", ermode, bias_code, mod_code);
    drop_cal;

    // CAL falls while HOLD is high, CLK stopped high.
    start_clock;
    open_window;
    wait_strobes(12, 50);
    #4;
    clock_on = 1'b0;
    check(hold === 1'b1 && clk === 1'b1, "HOLD low after the ratio phase switch strobe");
    $display("  nearer-code choice, CLK stops high: HOLD %b, codes %0d/%0d", hold, bias_code, mod_code);
    drop_cal;

    // CLK stops in the power phase, and CAL falls later without a clock.
    start_clock;
    open_window;
    wait_loads(3, 20);
    #3;
    clock_on = 1'b0;
    #1000;
    $display("  CLK stopped in the power phase with CAL high: CALSEL %b, codes %0d/%0d", calsel,
             bias_code, mod_code);
    drop_cal;
    #1000;
    check(bias_code == committed_bias && mod_code == committed_mod, "codes moved after CAL fell");
    start_clock;
    run_window;
    check_lock("85 C, next window");
    close_window;

    // RESET WITHOUT CLK
    begin_case("3 reset without CLK");
    nominal_plant;
    plant.temperature = 85.0;
    find_lock(lock_bias, lock_mod);
    reset_to(lock_bias - 8, lock_mod - 8);
    run_window;
    check_lock("85 C from 8 LSB low");
    close_window;
    stop_clock;
    check(locked === 1'b1 && at_limit === 1'b1, "flags before the reset");
    last_reset_fall = $realtime;
    rst_n = 1'b0;
    bias_init = 6'd17;
    mod_init  = 6'd45;
    #0.1;
    $display("  reset after a window: codes %0d/%0d, LOCKED %b, AT_LIMIT %b", bias_code, mod_code,
             locked, at_limit);
    check(bias_code === 6'd17 && mod_code === 6'd45, "INIT codes not on the pins in reset");
    check({txcal, calsel, ermode, intrst, hold, locked, at_limit, ready} === 8'b00010000,
          $sformatf("flags in reset %b", {txcal, calsel, ermode, intrst, hold, locked, at_limit, ready}));
    #100;
    bias_init = 6'd45;
    mod_init  = 6'd44;
    #0.1;
    check(bias_code === 6'd45 && mod_code === 6'd44, "codes do not follow INIT during reset");
    rst_n = 1'b1;
    committed_bias = 45;
    committed_mod  = 44;
    #500;
    check(bias_code === 6'd45 && mod_code === 6'd44 && locked === 1'b0 && at_limit === 1'b0
          && ready === 1'b0, "codes or flags after reset release without CLK");

    // Reset in a window with CLK stopped and CAL high.
    start_clock;
    repeat (4) @(posedge clk);
    open_window;
    wait_loads(10, 40);
    stop_clock;
    last_reset_fall = $realtime;
    rst_n = 1'b0;
    #0.1;
    $display("  reset in a window, CAL high: codes %0d/%0d, CALSEL %b, ERMODE %b, INTRST %b",
             bias_code, mod_code, calsel, ermode, intrst);
    check(bias_code === 6'd45 && mod_code === 6'd44, "INIT codes not on the pins in reset");
    check({txcal, calsel, ermode, intrst, hold, locked, at_limit, ready} === 8'b00010000,
          $sformatf("flags in reset %b", {txcal, calsel, ermode, intrst, hold, locked, at_limit, ready}));
    window_open = 1'b0;
    #200;
    drop_cal;
    rst_n = 1'b1;
    #200;
    start_clock;
    repeat (4) @(posedge clk);
    run_window;
    check_lock("85 C after reset");
    close_window;

    // TWO WINDOWS, CLK STOPPED BETWEEN
    begin_case("4 two windows with CLK stopped between them");
    nominal_plant;
    find_lock(lock_bias, lock_mod);
    reset_to(lock_bias + 8, lock_mod + 8);
    run_window;
    check_lock("25 C");
    @(negedge clk);
    #5;
    clock_on = 1'b0;
    drop_cal;
    plant.temperature = 85.0;
    #5000;
    start_clock;
    run_window;
    check_lock("85 C, second window");

    // CLK stops after the search with CAL high, and CAL falls and rises again with no clock edge.
    stop_clock;
    drop_cal;
    plant.temperature = 25.0;
    #1000;
    raise_cal;
    #1000;
    // The search time counts from the first CLK edge.
    start_clock;
    cal_rise_time = $realtime;
    wait_search;
    check_lock("25 C, CAL fell and rose with CLK stopped");
    close_window;

    // WINDOWS CUT SHORT
    begin_case("5 a window cut short");
    nominal_plant;
    find_lock(lock_bias, lock_mod);
    reset_to(lock_bias, lock_mod);
    run_window;
    check_lock("25 C");
    close_window;
    plant.temperature = 85.0;
    held_bias = committed_bias;
    held_mod  = committed_mod;
    // CAL falls after a load, with new working codes on the pins.
    for (index = 1; index <= 16; index = index + 7) begin
      open_window;
      wait_loads(index, 3 * index + 6);
      #20;
      $display("  cut after load %0d: working codes %0d/%0d", index, bias_code, mod_code);
      drop_cal;
      repeat (10) @(posedge clk);
      check(bias_code == held_bias && mod_code == held_mod,
            $sformatf("cut window left %0d/%0d, not %0d/%0d", bias_code, mod_code, held_bias,
                      held_mod));
    end
    // CAL falls 5 ns after a strobe, before the codes load.
    for (index = 6; index <= 18; index = index + 6) begin
      open_window;
      wait_strobes(index, 3 * index + 6);
      #4;
      $display("  cut after strobe %0d: HOLD %b, codes %0d/%0d", index, hold, bias_code, mod_code);
      drop_cal;
      repeat (10) @(posedge clk);
      check(bias_code == held_bias && mod_code == held_mod,
            $sformatf("cut window left %0d/%0d, not %0d/%0d", bias_code, mod_code, held_bias,
                      held_mod));
    end
    // CAL falls 5 ns after the last load, so the finished search counts.
    open_window;
    wait_loads(18, 70);
    #3;
    before_bias = bias_code;
    before_mod  = mod_code;
    drop_cal;
    check(bias_code == before_bias && mod_code == before_mod, "codes of a finished search not kept");
    $display("  cut after the last load: codes %0d/%0d kept", bias_code, mod_code);
    run_window;
    check_lock("85 C, full window after the cuts");
    close_window;

    // NEARER-CODE CHOICE
    begin_case("6 nearer-code choice");
    verbose = 1'b1;
    offsets[0] = 2.3;  expected_pick[0] = 2;
    offsets[1] = 2.7;  expected_pick[1] = 3;
    offsets[2] = 1.7;  expected_pick[2] = 2;
    offsets[3] = 1.3;  expected_pick[3] = 1;

    // Power phase: the target sits at start + offset, shifted there through the bias DAC.
    for (index = 0; index < 4; index = index + 1) begin
      nominal_plant;
      find_lock(lock_bias, lock_mod);
      target     = crossing_bias(lock_mod);
      start_bias = $rtoi(target) - 2;
      shift_ma   = 0.05 * (target - (start_bias + offsets[index]));
      set_dacs(1.0, shift_ma, 1.0, 0.0);
      reset_to(start_bias, lock_mod);
      $display("  power target at %0.3f, start %0d", crossing_bias(lock_mod), start_bias);
      run_window;
      check(picked_bias[0] == start_bias + expected_pick[index],
            $sformatf("power phase picked %0d for a target at %0.1f above %0d", picked_bias[0],
                      offsets[index], start_bias));
      check_lock($sformatf("power target %0.1f above start", offsets[index]));
      close_window;
    end

    // Ratio phase: the same through the modulation DAC.
    for (index = 0; index < 4; index = index + 1) begin
      nominal_plant;
      find_lock(lock_bias, lock_mod);
      target    = crossing_mod(lock_bias);
      start_mod = $rtoi(target) - 2;
      shift_ma  = 0.2 * (target - (start_mod + offsets[index]));
      set_dacs(1.0, 0.0, 1.0, shift_ma);
      find_lock(lock_bias, lock_mod);
      reset_to(lock_bias, start_mod);
      $display("  ratio target at %0.3f, start %0d", crossing_mod(lock_bias), start_mod);
      run_window;
      check(picked_mod[1] == start_mod + expected_pick[index],
            $sformatf("ratio phase picked %0d for a target at %0.1f above %0d", picked_mod[1],
                      offsets[index], start_mod));
      check_lock($sformatf("ratio target %0.1f above start", offsets[index]));
      close_window;
    end

    // Trim: once the ratio phase has loaded its pick, the bias DAC moves the power target to
    // 1.3 or 1.7 codes either side of the bias code.
    for (index = 0; index < 4; index = index + 1) begin
      nominal_plant;
      find_lock(lock_bias, lock_mod);
      reset_to(lock_bias + 5, lock_mod - 5);
      open_window;
      wait_loads(13, 50);
      start_bias = bias_code;
      target     = (index < 2) ? 1.3 + 0.4 * index : -(1.3 + 0.4 * (index - 2));
      shift_bias_dac(0.05 * (crossing_bias(mod_code) - (start_bias + target)));
      $display("  trim target at %0.3f, bias %0d", crossing_bias(mod_code), start_bias);
      wait_search;
      check(bias_code == start_bias + ((index == 0) ? 1 : (index == 1) ? 2 : (index == 2) ? -1 : -2),
            $sformatf("trim picked %0d for a target %0.1f from %0d", bias_code, target, start_bias));
      check_lock($sformatf("trim target %0.1f from the ratio phase's bias", target));
      close_window;
    end

    verbose = 1'b0;

    // CODE LOAD AGAINST THE STROBE
    begin_case("7 code load against the comparator strobe");
    nominal_plant;
    plant.temperature = -40.0;
    find_lock(lock_bias, lock_mod);
    reset_to(lock_bias + 8, lock_mod - 8);
    run_window;
    $display("  %0d decisions, %0d loads, %0d HOLD periods, codes settle %0.1f ns before each measured period",
             decisions, loads, hold_pulses, shortest_settle);
    check(decisions == 18 && loads == 18, "not 18 decisions in a window");
    check(hold_pulses == 3, $sformatf("%0d HOLD periods in a window, not 3", hold_pulses));
    check(shortest_settle == PERIOD, $sformatf("codes settle %0.1f ns", shortest_settle));
    check_lock("-40 C");
    close_window;

    // AT_LIMIT
    // Each DAC fault is followed by a window with the fault mostly undone. The flag must stay
    // high through that window and clear at its commit.
    begin_case("8 AT_LIMIT with a code held at a limit");
    window_at_bias_limit;
    $display("  bias short: codes %0d/%0d, AT_LIMIT %b, power error at 63 %0.2f", bias_code,
             mod_code, at_limit, power_error(63, mod_code));
    check(at_limit === 1'b1 && bias_code == 63 && power_error(63, mod_code) < 0.0,
          "bias not held at 63 with AT_LIMIT");
    close_window;
    set_dacs(1.0, 0.0, 1.0, 0.0);
    open_window;
    wait_loads(17, 60);
    $display("  next window before its commit: LOCKED %b, AT_LIMIT %b", locked, at_limit);
    check(locked === 1'b1 && at_limit === 1'b1, "status of the window before not kept up to the commit");
    wait_search;
    check_lock("85 C aged, nominal DACs, next window");
    close_window;

    // Bias DAC with 2 mA standing at 25 C: bias wanted below 0.
    nominal_plant;
    set_dacs(1.0, 2.0, 1.0, 0.0);
    find_lock(lock_bias, lock_mod);
    reset_to(6, lock_mod);
    run_window;
    $display("  bias long: codes %0d/%0d, AT_LIMIT %b, power error at 0 %0.2f", bias_code,
             mod_code, at_limit, power_error(0, mod_code));
    check(at_limit === 1'b1 && bias_code == 0 && power_error(0, mod_code) > 0.0,
          "bias not held at 0 with AT_LIMIT");
    close_window;
    set_dacs(1.0, 0.5, 1.0, 0.0);
    run_window;
    check_lock("0.5 mA standing, next window");
    close_window;

    // Modulation DAC at half scale: modulation wanted beyond 63.
    nominal_plant;
    set_dacs(1.0, 0.0, 0.5, 0.0);
    reset_to(52, 60);
    run_window;
    $display("  modulation short: codes %0d/%0d, AT_LIMIT %b, ratio error at 63 %0.2f", bias_code,
             mod_code, at_limit, ratio_error(bias_code, 63));
    check(at_limit === 1'b1 && mod_code == 63 && ratio_error(bias_code, 63) < 0.0,
          "modulation not held at 63 with AT_LIMIT");
    check(around_power(bias_code, mod_code), "trim did not recover the power at the modulation limit");
    close_window;
    set_dacs(1.0, 0.0, 0.7, 0.0);
    run_window;
    check_lock("modulation DAC at 70%, next window");
    close_window;

    // Modulation DAC with 9 mA standing: modulation wanted below 0.
    nominal_plant;
    set_dacs(1.0, 0.0, 1.0, 9.0);
    reset_to(14, 8);
    run_window;
    $display("  modulation long: codes %0d/%0d, AT_LIMIT %b, ratio error at 0 %0.2f", bias_code,
             mod_code, at_limit, ratio_error(bias_code, 0));
    check(at_limit === 1'b1 && mod_code == 0 && ratio_error(bias_code, 0) > 0.0,
          "modulation not held at 0 with AT_LIMIT");
    check(around_power(bias_code, mod_code), "trim did not recover the power at the modulation limit");
    close_window;
    set_dacs(1.0, 0.0, 1.0, 7.0);
    run_window;
    check_lock("7 mA standing, next window");
    close_window;

    // Bias DAC with 0.99 mA taken off: the lock bias is near 58, so a trade of the ratio phase
    // towards less modulation must be shortened to keep bias within 63.
    nominal_plant;
    set_dacs(1.0, -0.99, 1.0, 0.0);
    find_lock(lock_bias, lock_mod);
    reset_to(lock_bias, lock_mod + 8);
    run_window;
    check(phase_cut[1], "no trade was shortened near the bias limit");
    check_lock("trade shortened near bias 63");
    close_window;

    // RANDOM TARGETS
    // Temperature, aging, DAC gains within 3% and TIA offset drawn at random, starts up to 8 LSB
    // from the lock codes.
    begin_case("9 random targets");
    for (trial = 0; trial < 40; trial = trial + 1) begin
      nominal_plant;
      plant.temperature   = -40.0 + 125.0 * ($urandom(seed) % 10001) / 10000.0;
      plant.aging         = 0.1 * ($urandom(seed) % 10001) / 10000.0;
      plant.tia_offset_mv = -1.0 + 2.0 * ($urandom(seed) % 10001) / 10000.0;
      set_dacs(0.97 + 0.06 * ($urandom(seed) % 10001) / 10000.0, 0.0,
               0.97 + 0.06 * ($urandom(seed) % 10001) / 10000.0, 0.0);
      find_lock(lock_bias, lock_mod);
      start_bias = lock_bias + $signed($urandom(seed) % 17) - 8;
      start_mod  = lock_mod + $signed($urandom(seed) % 17) - 8;
      start_bias = (start_bias < 0) ? 0 : (start_bias > 63) ? 63 : start_bias;
      start_mod  = (start_mod < 0) ? 0 : (start_mod > 63) ? 63 : start_mod;
      reset_to(start_bias, start_mod);
      run_window;
      check_lock($sformatf("trial %0d, %0.1f C, aging %0.3f", trial, plant.temperature, plant.aging));
      close_window;
    end

    // READY AGAINST SLEEP
    begin_case("10 READY against SLEEP");
    nominal_plant;
    find_lock(lock_bias, lock_mod);
    reset_to(lock_bias + 8, lock_mod - 8);
    run_window;
    check_lock("25 C");
    close_window;

    // CLK running: READY falls with SLEEP and rises at the last edge of the count.
    @(posedge clk);
    #7;
    enter_sleep;
    repeat (50) @(posedge clk);
    #13;
    sleep = 1'b0;
    repeat (WAKE_PERIODS - 1) @(posedge clk);
    #1;
    check(ready === 1'b0, "READY high before the wake count ended");
    @(posedge clk);
    #1;
    check(ready === 1'b1, "READY low at the end of the wake count");
    $display("  CLK running: READY rose %0d CLK rising edges after SLEEP fell", rises_since_wake);

    // SLEEP rises again within the count, which starts over when it falls.
    @(posedge clk);
    #7;
    enter_sleep;
    repeat (20) @(posedge clk);
    #13;
    sleep = 1'b0;
    repeat (WAKE_PERIODS / 2) @(posedge clk);
    #7;
    enter_sleep;
    repeat (5) @(posedge clk);
    leave_sleep;
    $display("  second SLEEP within the count: READY rose %0d CLK rising edges after the last fall",
             rises_since_wake);

    // SLEEP falls with CLK stopped, so the count starts at the first edge.
    stop_clock;
    enter_sleep;
    #2000;
    sleep = 1'b0;
    #2000;
    check(ready === 1'b0, "READY high after SLEEP fell with CLK stopped");
    start_clock;
    wait_ready;
    $display("  SLEEP fell with CLK stopped: READY rose %0d CLK rising edges after CLK started",
             rises_since_wake);

    // SLEEP falls 3 ns after a falling edge.
    @(posedge clk);
    #7;
    enter_sleep;
    repeat (10) @(posedge clk);
    @(negedge clk);
    #3;
    sleep = 1'b0;
    wait_ready;
    run_window;
    check_lock("25 C after the wake counts");
    close_window;

    // CAL THROUGH SLEEP
    begin_case("11 CAL held high through SLEEP");
    nominal_plant;
    find_lock(lock_bias, lock_mod);
    reset_to(lock_bias, lock_mod);
    run_window;
    check_lock("25 C");
    @(posedge clk);
    #7;
    enter_sleep;
    plant.temperature = 85.0;
    repeat (20) @(posedge clk);
    leave_sleep;
    expect_no_window(20, "when READY rose with CAL held high");
    close_window;
    run_window;
    check_lock("85 C, CAL raised again after SLEEP");

    // The same with CLK stopped through the standby.
    stop_clock;
    enter_sleep;
    plant.temperature = 25.0;
    #3000;
    start_clock;
    leave_sleep;
    expect_no_window(20, "when READY rose with CAL held high and CLK stopped in SLEEP");
    close_window;
    run_window;
    check_lock("25 C, CAL raised again after SLEEP with CLK stopped");
    close_window;

    // CAL WHILE NOT READY
    begin_case("12 CAL rising while READY is low");
    nominal_plant;
    plant.temperature = -40.0;
    @(posedge clk);
    #7;
    enter_sleep;
    repeat (10) @(posedge clk);
    #13;
    sleep = 1'b0;
    repeat (60) @(posedge clk);
    #7;
    raise_cal;
    wait_ready;
    expect_no_window(20, "for a CAL rising edge within the wake count");
    close_window;

    @(posedge clk);
    #7;
    enter_sleep;
    repeat (10) @(posedge clk);
    #7;
    raise_cal;
    repeat (10) @(posedge clk);
    leave_sleep;
    expect_no_window(20, "for a CAL rising edge in SLEEP");
    close_window;
    run_window;
    check_lock("-40 C, CAL raised again with READY high");
    close_window;

    // SLEEP INSIDE A WINDOW
    // The window before ends at the bias limit, so its status differs from what the cut windows
    // would have committed.
    begin_case("13 SLEEP inside a window");
    window_at_bias_limit;
    check(locked === 1'b1 && at_limit === 1'b1 && bias_code == 63, "no lock at the bias limit before the cuts");
    close_window;
    set_dacs(1.0, 0.0, 1.0, 0.0);
    held_bias = committed_bias;
    held_mod  = committed_mod;

    // Power phase, CAL taken low in SLEEP.
    open_window;
    wait_loads(3, 20);
    #20;
    $display("  SLEEP in the power phase: working codes %0d/%0d", bias_code, mod_code);
    enter_sleep;
    repeat (10) @(posedge clk);
    #7;
    drop_cal;
    leave_sleep;

    // Ratio phase, CAL high through SLEEP.
    open_window;
    wait_loads(9, 40);
    #20;
    $display("  SLEEP in the ratio phase: ERMODE %b, working codes %0d/%0d", ermode, bias_code, mod_code);
    enter_sleep;
    leave_sleep;
    expect_no_window(5, "after SLEEP cut a window with CAL high");
    close_window;

    // HOLD high, CLK stopped high.
    open_window;
    wait_strobes(12, 50);
    #4;
    clock_on = 1'b0;
    check(hold === 1'b1 && clk === 1'b1, "HOLD low after the ratio phase switch strobe");
    $display("  SLEEP during HOLD, CLK stopped high: codes %0d/%0d", bias_code, mod_code);
    enter_sleep;
    #1000;
    drop_cal;
    start_clock;
    leave_sleep;

    // After the last strobe, before the commit.
    open_window;
    wait_strobes(18, 70);
    #4;
    $display("  SLEEP after the last strobe: codes %0d/%0d", bias_code, mod_code);
    enter_sleep;
    repeat (5) @(posedge clk);
    #7;
    drop_cal;
    leave_sleep;
    check(bias_code == held_bias && mod_code == held_mod && locked === 1'b1 && at_limit === 1'b1,
          $sformatf("cut windows left %0d/%0d, LOCKED %b, AT_LIMIT %b, not %0d/%0d, 1, 1", bias_code,
                    mod_code, locked, at_limit, held_bias, held_mod));
    run_window;
    check_lock("85 C aged, nominal DACs, after the cut windows");
    close_window;

    // SLEEP AT RESET
    begin_case("14 SLEEP at reset");
    nominal_plant;
    find_lock(lock_bias, lock_mod);
    reset_to(lock_bias - 8, lock_mod + 8);
    run_window;
    check_lock("25 C");
    close_window;

    // SLEEP high before the reset and after its release, CLK running.
    @(posedge clk);
    #7;
    enter_sleep;
    repeat (3) @(posedge clk);
    #7;
    rst_n     = 1'b0;
    bias_init = lock_bias + 8;
    mod_init  = lock_mod - 8;
    #0.1;
    check(bias_code === bias_init && mod_code === mod_init && {locked, at_limit, ready} === 3'b000,
          "codes or flags in reset with SLEEP high");
    committed_bias = bias_init;
    committed_mod  = mod_init;
    repeat (3) @(posedge clk);
    #7;
    rst_n = 1'b1;
    repeat (WAKE_PERIODS + 20) @(posedge clk);
    #1;
    check(ready === 1'b0 && bias_code === bias_init && mod_code === mod_init,
          "READY or codes after a reset released with SLEEP high");
    leave_sleep;
    $display("  SLEEP high through a reset: READY rose %0d CLK rising edges after SLEEP fell",
             rises_since_wake);
    run_window;
    check_lock("25 C after a reset in SLEEP");
    close_window;

    // SLEEP falls within the reset, CLK running: READY rises with the reset release.
    @(posedge clk);
    #7;
    enter_sleep;
    repeat (2) @(posedge clk);
    #7;
    rst_n     = 1'b0;
    bias_init = lock_bias + 8;
    mod_init  = lock_mod + 8;
    committed_bias = bias_init;
    committed_mod  = mod_init;
    repeat (3) @(posedge clk);
    #13;
    sleep = 1'b0;
    repeat (3) @(posedge clk);
    #7;
    rst_n = 1'b1;
    repeat (2) @(posedge clk);
    #1;
    check(ready === 1'b1, "READY low two edges after a reset in which SLEEP fell");

    // CAL raised in the reset must wait for its next rising edge.
    @(posedge clk);
    #7;
    rst_n = 1'b0;
    #20;
    raise_cal;
    #20;
    rst_n = 1'b1;
    expect_no_window(20, "for a CAL rising edge in reset");
    close_window;
    run_window;
    check_lock("25 C after SLEEP fell within the reset");
    close_window;

    // SLEEP high at a reset with no CLK, released without CLK, then SLEEP falls before CLK runs.
    stop_clock;
    enter_sleep;
    rst_n     = 1'b0;
    bias_init = lock_bias - 8;
    mod_init  = lock_mod - 8;
    committed_bias = bias_init;
    committed_mod  = mod_init;
    #200;
    rst_n = 1'b1;
    #200;
    check((^{bias_code, mod_code, txcal, calsel, ermode, intrst, hold, locked, at_limit, ready}) !== 1'bx,
          "an output is unknown after a reset without CLK in SLEEP");
    check(bias_code === bias_init && mod_code === mod_init && {locked, at_limit, ready} === 3'b000,
          "codes or flags after a reset without CLK in SLEEP");
    sleep = 1'b0;
    #500;
    check(ready === 1'b0, "READY high with CLK stopped after SLEEP fell");
    start_clock;
    wait_ready;
    $display("  reset without CLK in SLEEP: READY rose %0d CLK rising edges after SLEEP fell",
             rises_since_wake);

    // SLEEP falls within a reset without CLK.
    stop_clock;
    enter_sleep;
    rst_n     = 1'b0;
    bias_init = lock_bias + 8;
    mod_init  = lock_mod + 8;
    committed_bias = bias_init;
    committed_mod  = mod_init;
    #200;
    sleep = 1'b0;
    #200;
    rst_n = 1'b1;
    #200;
    check(ready === 1'b0 && bias_code === bias_init && mod_code === mod_init,
          "READY or codes after a reset without CLK");
    start_clock;
    repeat (2) @(posedge clk);
    #1;
    check(ready === 1'b1, "READY low two edges after a reset without CLK in which SLEEP fell");
    run_window;
    check_lock("25 C after SLEEP fell within a reset without CLK");
    close_window;

    // LONG STANDBY
    // The window before ends at bias code 0 with AT_LIMIT, and 200 us of SLEEP with CLK stopped
    // must leave codes and status as they were.
    begin_case("15 long standby with CLK stopped");
    nominal_plant;
    set_dacs(1.0, 2.0, 1.0, 0.0);
    find_lock(lock_bias, lock_mod);
    reset_to(6, lock_mod);
    run_window;
    check(locked === 1'b1 && at_limit === 1'b1 && bias_code == 0, "no lock at bias code 0 before the standby");
    close_window;
    held_bias = bias_code;
    held_mod  = mod_code;
    stop_clock;
    enter_sleep;
    for (index = 0; index < 20; index = index + 1) begin
      #10_000;
      check(bias_code == held_bias && mod_code == held_mod && locked === 1'b1 && at_limit === 1'b1
            && ready === 1'b0 && calsel === 1'b0 && txcal === 1'b0 && ermode === 1'b0
            && hold === 1'b0 && intrst === 1'b1,
            $sformatf("after %0d us of standby: codes %0d/%0d, LOCKED %b, AT_LIMIT %b, READY %b",
                      10 * (index + 1), bias_code, mod_code, locked, at_limit, ready));
    end
    sleep = 1'b0;
    #1000;
    check(ready === 1'b0, "READY high with CLK stopped after SLEEP fell");
    start_clock;
    wait_ready;
    check(bias_code == held_bias && mod_code == held_mod && locked === 1'b1 && at_limit === 1'b1,
          "codes or status changed across the standby");
    $display("  after 200 us of standby: codes %0d/%0d, LOCKED %b, AT_LIMIT %b", bias_code, mod_code,
             locked, at_limit);
    set_dacs(1.0, 0.5, 1.0, 0.0);
    run_window;
    check_lock("0.5 mA standing, after the standby");
    close_window;

    $display("\nfinal bias on the nearest code in %0d of %0d locks, modulation in %0d", bias_nearest,
             locks_judged, mod_nearest);
    $display("largest lock errors: %0.2f uA of mean monitor current, %0.2f dB of extinction ratio",
             worst_monitor_ua, worst_ratio_db);
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #5_000_000;
    $display("FAIL %0.1f ns: %0s: the bench timed out", $realtime, case_name);
    $fatal(1, "logic bench timed out");
  end

endmodule
