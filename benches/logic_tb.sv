// Self-checking testbench of the calibration sequencer in closed loop with the model's plant.
`timescale 1ns/1ps

module logic_tb;

  localparam real    PERIOD = 40.0;              // 25 MHz
  localparam integer WAKE_PERIODS = 80;          // 3.2 us
  localparam integer ACQUISITION_PERIODS = 192;  // 7.7 us, from any pair of codes to LOCKED

  // Phases
  localparam integer POWER = 0;
  localparam integer RATIO = 1;
  localparam integer TRIM  = 2;
  localparam integer LOW   = 3;   // bias against the low level, TXCAL held low
  localparam integer HIGH  = 4;   // modulation against the high level, TXCAL held high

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

  task automatic fail(input string what);
    begin
      failures = failures + 1;
      $display("FAIL %0.1f ns: %0s: %0s", $realtime, case_name, what);
    end
  endtask

  task automatic check(input bit condition, input string what);
    if (!condition)
      fail(what);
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
    phase_error = (phase == RATIO) ? ratio_error(bias, modulation) : power_error(bias, modulation);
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

  // 85 C, 10% aging and the bias DAC at 75% of its full scale want bias beyond 63.
  task automatic bias_limit_plant;
    begin
      nominal_plant;
      plant.temperature = 85.0;
      plant.aging       = 0.1;
      set_dacs(0.75, 0.0, 1.0, 0.0);
    end
  endtask

  // DAC gains and standing currents are read back from the code tables.
  function automatic string plant_settings;
    real bias_gain, mod_gain;
    begin
      bias_gain = (plant.bias_ma[63] - plant.bias_ma[0]) / (0.05 * 63);
      mod_gain  = (plant.modulation_ma[63] - plant.modulation_ma[0]) / (0.2 * 63);
      plant_settings = $sformatf({"%0.1f C, aging %0.3f, bias DAC gain %0.3f with %0.2f mA standing, ",
                                  "modulation DAC gain %0.3f with %0.2f mA standing, TIA offset %0.3f mV"},
                                 plant.temperature, plant.aging, bias_gain, plant.bias_ma[0], mod_gain,
                                 plant.modulation_ma[0], plant.tia_offset_mv);
    end
  endfunction

  // LOCK LIMITS
  function automatic real monitor_error_ua(input integer bias, input integer modulation);
    monitor_error_ua = plant.mean_monitor_ua(bias, modulation) - 100.0;
  endfunction

  function automatic real extinction_error_db(input integer bias, input integer modulation);
    extinction_error_db = plant.ratio_db(bias, modulation) - 10.0;
  endfunction

  function automatic bit within_limits(input integer bias, input integer modulation);
    within_limits = magnitude(monitor_error_ua(bias, modulation)) <= 5.0
                 && magnitude(extinction_error_db(bias, modulation)) <= 1.0;
  endfunction

  // SCHEDULE
  // Decisions count from 1 within each pass. Each phase halves its step down to 1 LSB (or one
  // trade). Power, ratio and trim end with a switch and a pick, the level phases at their 1 LSB
  // step. Tables are indexed by pass, 0 for the first of a window and 1 for a repeat.
  localparam integer LONGEST_PASS = 22;

  localparam integer STEP   = 0;
  localparam integer SWITCH = 1;
  localparam integer PICK   = 2;

  integer schedule_length [0:1];
  integer schedule_phase [0:1][1:LONGEST_PASS];
  integer schedule_kind [0:1][1:LONGEST_PASS];
  integer schedule_step [0:1][1:LONGEST_PASS];   // 0 for a pick

  task automatic add_decision(input integer pass, input integer phase, input integer kind,
                              input integer step);
    begin
      schedule_length[pass] = schedule_length[pass] + 1;
      schedule_phase[pass][schedule_length[pass]] = phase;
      schedule_kind[pass][schedule_length[pass]]  = kind;
      schedule_step[pass][schedule_length[pass]]  = step;
    end
  endtask

  task automatic add_phase(input integer pass, input integer phase, input integer widest,
                           input bit choice);
    integer step;
    begin
      for (step = widest; step >= 1; step = step / 2)
        add_decision(pass, phase, STEP, step);
      if (choice) begin
        add_decision(pass, phase, SWITCH, 1);
        add_decision(pass, phase, PICK, 0);
      end
    end
  endtask

  task automatic build_schedule;
    begin
      schedule_length[0] = 0;
      schedule_length[1] = 0;
      add_phase(0, POWER, 16, 1'b1);
      add_phase(0, RATIO, 8, 1'b1);
      add_phase(0, TRIM, 4, 1'b1);
      add_phase(1, LOW, 32, 1'b0);
      add_phase(1, HIGH, 32, 1'b0);
      add_phase(1, RATIO, 4, 1'b1);
      add_phase(1, TRIM, 4, 1'b1);
    end
  endtask

  function automatic integer pass_length(input bit first);
    pass_length = schedule_length[first ? 0 : 1];
  endfunction

  // Decisions past the end of a pass read as its last one.
  function automatic integer scheduled(input bit first, input integer decision);
    scheduled = (decision < 1) ? 1 : (decision > pass_length(first)) ? pass_length(first) : decision;
  endfunction

  function automatic integer phase_at(input bit first, input integer decision);
    phase_at = schedule_phase[first ? 0 : 1][scheduled(first, decision)];
  endfunction

  function automatic integer kind_at(input bit first, input integer decision);
    kind_at = schedule_kind[first ? 0 : 1][scheduled(first, decision)];
  endfunction

  function automatic integer step_at(input bit first, input integer decision);
    step_at = schedule_step[first ? 0 : 1][scheduled(first, decision)];
  endfunction

  // CLK rising edges from CAL rising to the strobe that commits a pass (56, 122, 188)
  function automatic integer commit_rises(input integer pass);
    commit_rises = 2 + 3 * pass_length(1'b1) + 3 * (pass - 1) * pass_length(1'b0);
  endfunction

  function automatic string phase_name(input integer phase);
    case (phase)
      POWER:   phase_name = "power";
      RATIO:   phase_name = "ratio";
      TRIM:    phase_name = "trim";
      LOW:     phase_name = "low";
      default: phase_name = "high";
    endcase
  endfunction

  // 32-code steps of the level phases by code and direction
  function automatic string wide_name(input integer wide);
    case (wide)
      0:       wide_name = "32 bias codes up";
      1:       wide_name = "32 bias codes down";
      2:       wide_name = "32 modulation codes up";
      default: wide_name = "32 modulation codes down";
    endcase
  endfunction

  // PROTOCOL MONITOR
  // Each decision is rebuilt from the pins. A measured period is a CLK-low half with CALSEL high
  // and INTRST and HOLD low, and the strobe is the rising edge that ends the second of them.
  reg     window_open = 1'b0;
  reg     first_pass = 1'b1;           // the pass running is the window's first
  reg     search_done = 1'b0;          // a pass of this window locked
  reg     half_measured = 1'b0;
  reg     load_expected = 1'b0;
  reg     load_edge = 1'b0;
  reg     settling = 1'b0;
  reg     verbose = 1'b0;              // print every nearer-code choice
  reg     wide_log = 1'b0;             // print every 32-code step
  reg     calsel_before, txcal_before;
  integer decisions = 0;               // of the pass running
  integer strobes = 0;                 // of the window
  integer loads = 0;                   // of the window
  integer measured = 0;
  integer hold_pulses = 0;
  integer window_commits = 0;
  integer locked_commits = 0;          // commits that left LOCKED high
  integer limit_commits = 0;           // commits that left AT_LIMIT high
  integer wide_cuts [0:3];             // shortened 32-code steps by wide_name
  integer ratio_cuts = 0;              // shortened trades
  integer first_trade_cuts = 0;        // shortened 8-trade steps of first passes
  integer rises_since_cal = 0;
  integer rises_since_strobe = 0;
  integer window_bias, window_mod;         // codes on the pins when CAL rose
  integer pass_bias, pass_mod;             // codes the pass running starts from
  integer committed_bias, committed_mod;   // codes of the last completed pass
  integer half_bias [0:1];
  integer half_mod [0:1];
  reg     half_data [0:1];
  reg     half_ratio [0:1];
  real    half_sum = 0.0;
  integer seen_bias [1:LONGEST_PASS];
  integer seen_mod [1:LONGEST_PASS];
  real    seen_sum [1:LONGEST_PASS];
  integer picked_bias [POWER:HIGH];
  integer picked_mod [POWER:HIGH];
  reg     phase_limit [POWER:HIGH];
  reg     phase_around [POWER:HIGH];   // phase ended next to its own target
  reg     phase_cut [POWER:HIGH];      // a step of the phase was shortened at a limit
  reg     phase_high [POWER:HIGH];     // a decision of the phase found the error positive
  reg     phase_low [POWER:HIGH];
  reg     phase_moved [POWER:HIGH];    // the switch of the phase moved the codes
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
  reg     status_locked = 1'b0;        // status of the last completed pass
  reg     status_limit = 1'b0;
  real    cal_rise_time = 0.0;
  real    lock_time = 0.0;             // commit of the last completed pass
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
        check_txcal;
      if (rst_n === 1'b1)
        check_quiet;
    end
  end

  // TXCAL toggles at every CLK rising edge of a window. In the level phases it takes the
  // phase's level at the edge that starts the first decision and holds it through the compare
  // period of the last. This runs at every edge, so messages are only built for a failure.
  task automatic check_txcal;
    integer decision, phase;
    begin
      decision = running_decision();
      phase    = phase_at(first_pass, decision);
      if (!search_done && (phase == LOW || phase == HIGH)) begin
        if (txcal !== (phase == HIGH))
          fail($sformatf("TXCAL %b at a CLK rising edge in %0s, not held at %b", txcal,
                         decision_name(decision), phase == HIGH));
      end else if (txcal !== ~txcal_before) begin
        if (search_done)
          fail("TXCAL did not toggle at a CLK rising edge after the lock");
        else
          fail({"TXCAL did not toggle at a CLK rising edge in ", decision_name(decision)});
      end
    end
  endtask

  // Decision of the CLK period that a rising edge starts. The compare period after a strobe
  // still belongs to the decision strobed.
  function automatic integer running_decision;
    running_decision = (rises_since_strobe == 0) ? decisions : decisions + 1;
  endfunction

  function automatic string decision_name(input integer decision);
    decision_name = $sformatf("pass %0d decision %0d (%0s)", window_commits + 1, decision,
                              phase_name(phase_at(first_pass, decision)));
  endfunction

  task automatic clear_pass;
    integer phase;
    for (phase = POWER; phase <= HIGH; phase = phase + 1) begin
      phase_limit[phase]  = 1'b0;
      phase_around[phase] = 1'b0;
      phase_cut[phase]    = 1'b0;
      phase_high[phase]   = 1'b0;
      phase_low[phase]    = 1'b0;
      phase_moved[phase]  = 1'b0;
      picked_bias[phase]  = -1;
      picked_mod[phase]   = -1;
    end
  endtask

  task automatic record_half;
    begin
      check(!search_done, "a period was measured after the search ended");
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
    integer decision, phase;
    string  name;
    begin
      decisions = decisions + 1;
      strobes   = strobes + 1;
      decision  = decisions;
      phase     = phase_at(first_pass, decision);
      name      = decision_name(decision);
      measured  = 0;
      check(decision <= pass_length(first_pass),
            $sformatf("%0s strobed after the last decision of the pass", name));
      check(rises_since_strobe == 3,
            $sformatf("%0s strobed %0d CLK periods after the one before", name,
                      rises_since_strobe));
      rises_since_strobe = 0;
      check(half_bias[0] == half_bias[1] && half_mod[0] == half_mod[1],
            $sformatf("%0s: codes changed between its measured periods", name));
      if (phase == LOW || phase == HIGH)
        check(half_data[0] === (phase == HIGH) && half_data[1] === (phase == HIGH),
              $sformatf("%0s: TXCAL %b %b in its measured periods", name,
                        half_data[0], half_data[1]));
      else
        check(half_data[0] !== half_data[1],
              $sformatf("%0s: both measured periods at one TXCAL level", name));
      check(half_ratio[0] === half_ratio[1] && half_ratio[0] === (phase == RATIO),
            $sformatf("%0s: ERMODE %b %b in its measured periods", name,
                      half_ratio[0], half_ratio[1]));
      if (decision == 1)
        check(half_bias[0] == pass_bias && half_mod[0] == pass_mod,
              $sformatf("pass %0d started from %0d/%0d, not from %0s %0d/%0d", window_commits + 1,
                        half_bias[0], half_mod[0], first_pass ? "the codes in use" : "the last commit",
                        pass_bias, pass_mod));
      if (decision <= LONGEST_PASS) begin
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
    integer decision, phase, kind, next_phase, step, amount, bias, modulation, expect_bias,
            expect_mod, wide;
    real    first_error, second_error;
    bit     high, ended_at_limit, last;
    string  name, cut_note;
    begin
      decision  = decisions;
      name      = decision_name(decision);
      phase     = phase_at(first_pass, decision);
      kind      = kind_at(first_pass, decision);
      last      = (decision == pass_length(first_pass));
      loads     = loads + 1;
      last_load = last_fall;
      settling  = 1'b1;
      bias        = seen_bias[decision];
      modulation  = seen_mod[decision];
      expect_bias = bias;
      expect_mod  = modulation;

      if (kind == SWITCH)
        check(hold === 1'b1 && intrst === 1'b0,
              $sformatf("%0s: integrator not held for the second code", name));
      else
        check(hold === 1'b0 && intrst === 1'b1,
              $sformatf("%0s: integrator not reset while the codes settle", name));

      if (kind == PICK) begin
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
                   phase_name(phase), seen_bias[decision - 1], seen_mod[decision - 1], bias,
                   modulation, first_error, second_error, bias_code, mod_code);

        // Limit flag
        // The pick reads the sum over both codes, because HOLD keeps the switch's integral.
        // Only a switch that could not move leaves the target beyond both codes.
        high = (seen_sum[decision - 1] + seen_sum[decision]) > 0.0;
        if (phase == RATIO)
          ended_at_limit = high ? (expect_mod == 0 || expect_bias > 61)
                                : (expect_mod == 63 || expect_bias < 2);
        else
          ended_at_limit = high ? (expect_bias == 0) : (expect_bias == 63);
        phase_moved[phase] = seen_bias[decision - 1] != bias || seen_mod[decision - 1] != modulation;
        if (phase_moved[phase])
          ended_at_limit = 1'b0;
        phase_limit[phase]  = ended_at_limit;
        picked_bias[phase]  = bias_code;
        picked_mod[phase]   = mod_code;
        phase_around[phase] = (phase == RATIO) ? around_ratio(bias_code, mod_code)
                                               : around_power(bias_code, mod_code);
      end else begin
        // Step, or the switch's move of one more LSB or trade
        step = step_at(first_pass, decision);
        high = seen_sum[decision] > 0.0;
        case (phase)
          RATIO:
            if (high) begin
              amount      = smallest(step, modulation, (63 - bias) / 2);
              expect_mod  = modulation - amount;
              expect_bias = bias + 2 * amount;
            end else begin
              amount      = smallest(step, 63 - modulation, bias / 2);
              expect_mod  = modulation + amount;
              expect_bias = bias - 2 * amount;
            end
          HIGH: begin
            amount     = high ? smallest(step, modulation, 64) : smallest(step, 63 - modulation, 64);
            expect_mod = high ? modulation - amount : modulation + amount;
          end
          default: begin
            amount      = high ? smallest(step, bias, 64) : smallest(step, 63 - bias, 64);
            expect_bias = high ? bias - amount : bias + amount;
          end
        endcase
        if (amount < step) begin
          phase_cut[phase] = 1'b1;
          if (phase == RATIO)
            ratio_cuts = ratio_cuts + 1;
          if (phase == RATIO && step == 8)
            first_trade_cuts = first_trade_cuts + 1;
        end
        if (step == 32) begin
          wide     = 2 * (phase == HIGH) + high;
          cut_note = "";
          if (amount < step) begin
            wide_cuts[wide] = wide_cuts[wide] + 1;
            cut_note = $sformatf(", cut to %0d", amount);
          end
          if (wide_log)
            $display("    pass %0d: %0s from %0d/%0d to %0d/%0d%0s", window_commits + 1,
                     wide_name(wide), bias, modulation, bias_code, mod_code, cut_note);
        end
      end

      // Lock evidence
      // Every decision of a phase counts, the switch and the pick included.
      if (high)
        phase_high[phase] = 1'b1;
      else
        phase_low[phase] = 1'b1;

      check(bias_code == expect_bias && mod_code == expect_mod,
            $sformatf("%0s loaded %0d/%0d, expected %0d/%0d", name, bias_code,
                      mod_code, expect_bias, expect_mod));
      case (phase)
        RATIO:
          check(bias_code - bias == 2 * (modulation - mod_code),
                $sformatf("%0s moved %0d/%0d to %0d/%0d, not two bias codes for each modulation code",
                          name, bias, modulation, bias_code, mod_code));
        LOW:
          check(mod_code == modulation,
                $sformatf("%0s moved the modulation code from %0d to %0d", name,
                          modulation, mod_code));
        HIGH:
          check(bias_code == bias,
                $sformatf("%0s moved the bias code from %0d to %0d", name, bias,
                          bias_code));
        default: ;
      endcase
      next_phase = last ? POWER : phase_at(first_pass, decision + 1);
      check(ermode === (next_phase == RATIO),
            $sformatf("%0s: ERMODE %b for the next decision", name, ermode));

      // Status
      // Only the commit writes it, from this pass alone.
      if (last)
        commit_pass;
      else
        check(locked === status_locked && at_limit === status_limit,
              $sformatf("%0s: LOCKED %b AT_LIMIT %b inside a pass, the last commit left %b %b",
                        name, locked, at_limit, status_locked, status_limit));
    end
  endtask

  // The ratio and trim phases must each have seen both signs and a switch that moved for a lock.
  // A pass that does not lock hands its codes to the next one, which runs the repeat schedule.
  task automatic commit_pass;
    bit expect_locked, expect_limit;
    begin
      expect_locked = phase_high[RATIO] && phase_low[RATIO] && phase_moved[RATIO]
                   && phase_high[TRIM] && phase_low[TRIM] && phase_moved[TRIM];
      expect_limit  = phase_limit[RATIO] || phase_limit[TRIM];
      check(locked === expect_locked && at_limit === expect_limit,
            $sformatf("pass %0d committed LOCKED %b AT_LIMIT %b, expected %b %b", window_commits + 1,
                      locked, at_limit, expect_locked, expect_limit));
      check(rises_since_cal == commit_rises(window_commits + 1),
            $sformatf("pass %0d committed %0d CLK periods after CAL rose, not %0d", window_commits + 1,
                      rises_since_cal, commit_rises(window_commits + 1)));
      lock_time      = last_fall;
      committed_bias = bias_code;
      committed_mod  = mod_code;
      status_locked  = expect_locked;
      status_limit   = expect_limit;
      window_commits = window_commits + 1;
      if (locked === 1'b1)
        locked_commits = locked_commits + 1;
      if (at_limit === 1'b1)
        limit_commits = limit_commits + 1;
      record_end_state;
      if (expect_locked) begin
        search_done = 1'b1;
      end else begin
        first_pass = 1'b0;
        decisions  = 0;
        pass_bias  = bias_code;
        pass_mod   = mod_code;
        clear_pass;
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
      if (!window_open || search_done)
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
    check($realtime == last_strobe && kind_at(first_pass, decisions) == SWITCH,
          $sformatf("HOLD rose after %0s, not at the strobe of a nearer-code choice",
                    decision_name(decisions)));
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
    check($realtime == last_fall && load_edge && window_open && decisions == pass_length(first_pass),
          "LOCKED changed other than at the commit of a pass");

  always @(at_limit) if (watching && rst_n === 1'b1)
    check($realtime == last_fall && load_edge && window_open && decisions == pass_length(first_pass),
          "AT_LIMIT changed other than at the commit of a pass");

  // END STATES
  // Each commit is judged once, with the plant as it was at the commit, when its window closes.
  // LOCKED high outside the lock limits is a false lock, LOCKED low within them a missed lock.
  // Neither is a failed check, and each is listed on a line of its own.
  integer false_locks = 0;
  integer missed_locks = 0;
  integer end_states = 0;
  reg     end_pending = 1'b0;
  reg     end_locked;
  reg     end_within;
  integer end_start_bias, end_start_mod, end_bias, end_mod;
  real    end_monitor_error, end_extinction_error;
  string  end_case, end_plant;

  task automatic record_end_state;
    begin
      end_pending          = 1'b1;
      end_locked           = (locked === 1'b1);
      end_bias             = bias_code;
      end_mod              = mod_code;
      end_start_bias       = window_bias;
      end_start_mod        = window_mod;
      end_within           = within_limits(bias_code, mod_code);
      end_monitor_error    = monitor_error_ua(bias_code, mod_code);
      end_extinction_error = extinction_error_db(bias_code, mod_code);
      end_case             = case_name;
      end_plant            = plant_settings();
    end
  endtask

  task automatic judge_end_state;
    if (end_pending) begin
      end_pending = 1'b0;
      end_states  = end_states + 1;
      if (end_locked != end_within) begin
        if (end_locked)
          false_locks = false_locks + 1;
        else
          missed_locks = missed_locks + 1;
        $display("MISS %0s: %0s, %0s, from %0d/%0d to %0d/%0d, mean monitor error %0.2f uA, ER error %0.2f dB",
                 end_case, end_locked ? "false lock" : "missed lock", end_plant, end_start_bias,
                 end_start_mod, end_bias, end_mod, end_monitor_error, end_extinction_error);
      end
    end
  endtask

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
    begin
      window_bias     = bias_code;
      window_mod      = mod_code;
      pass_bias       = bias_code;
      pass_mod        = mod_code;
      first_pass      = 1'b1;
      search_done     = 1'b0;
      decisions       = 0;
      strobes         = 0;
      loads           = 0;
      measured        = 0;
      hold_pulses     = 0;
      window_commits  = 0;
      locked_commits  = 0;
      limit_commits   = 0;
      half_sum        = 0.0;
      rises_since_cal = 0;
      shortest_settle = 1.0e9;
      clear_pass;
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
  // show the codes of the last completed pass.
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
      judge_end_state;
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
  // the codes and status of the last completed pass must stay.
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
  // wait_loads and wait_commits return 2 ns after the load edge, wait_strobes 1 ns after the
  // strobe. Loads and strobes count over the passes of the window.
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
      for (rises = 0; rises < periods && strobes < count; rises = rises + 1) begin
        @(posedge clk);
        #1;
      end
      check(strobes >= count, $sformatf("only %0d of %0d strobes within %0d CLK periods",
                                        strobes, count, periods));
    end
  endtask

  task automatic wait_commits(input integer count, input integer periods);
    integer falls;
    begin
      for (falls = 0; falls < periods && window_commits < count; falls = falls + 1) begin
        @(negedge clk);
        #2;
      end
      check(window_commits >= count, $sformatf("only %0d of %0d passes committed within %0d CLK periods",
                                               window_commits, count, periods));
    end
  endtask

  // Waits for the pass that locks, then two CLK rising edges. A search that does not lock
  // returns after ACQUISITION_PERIODS, for the caller's checks to fail.
  task automatic wait_search;
    integer falls;
    begin
      for (falls = 0; falls < ACQUISITION_PERIODS && !search_done; falls = falls + 1) begin
        @(negedge clk);
        #2;
      end
      repeat (2) @(posedge clk);
    end
  endtask

  task automatic run_window;
    begin
      open_window;
      wait_search;
    end
  endtask

  // CAL stays high after the last of the passes, so the next one runs on.
  task automatic run_passes(input integer count);
    begin
      open_window;
      wait_commits(count, commit_rises(count) + 10);
      repeat (2) @(posedge clk);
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
      rst_n = 1'b1;
      #30;
      start_clock;
      repeat (4) @(posedge clk);
      check(bias_code === bias_init && mod_code === mod_init, "codes after reset release");
      check(ready === ~sleep, $sformatf("READY %b after reset release with SLEEP %b", ready, sleep));
    end
  endtask

  // ACQUISITION
  // CAL falls exactly ACQUISITION_PERIODS after it rose, and the search must have locked by then.
  // That leaves room for the first pass and two repeat passes.
  integer acquisitions = 0;
  integer passes_needed [1:3];
  real    longest_acquisition = 0.0;
  real    acquired_monitor_ua = 0.0;   // largest errors of the end states
  real    acquired_ratio_db = 0.0;

  task automatic acquire(input string label);
    begin
      open_window;
      finish_acquisition(label);
    end
  endtask

  task automatic finish_acquisition(input string label);
    real periods;
    begin
      while (rises_since_cal < ACQUISITION_PERIODS - 1) begin
        @(posedge clk);
        #1;
      end
      periods = (lock_time - cal_rise_time) / PERIOD;
      if (search_done)
        $display("  %0s: from %0d/%0d to %0d/%0d, LOCKED after %0.2f periods in pass %0d, %0.2f uA, %0.2f dB",
                 label, window_bias, window_mod, committed_bias, committed_mod, periods,
                 window_commits, plant.mean_monitor_ua(committed_bias, committed_mod),
                 plant.ratio_db(committed_bias, committed_mod));
      else
        $display("  %0s: from %0d/%0d, no lock in %0d passes, last commit %0d/%0d", label, window_bias,
                 window_mod, window_commits, committed_bias, committed_mod);
      check(search_done && periods <= ACQUISITION_PERIODS,
            $sformatf("%0s: no lock within %0d periods", label, ACQUISITION_PERIODS));
      acquisitions = acquisitions + 1;
      if (search_done) begin
        if (periods > longest_acquisition)
          longest_acquisition = periods;
        if (magnitude(monitor_error_ua(committed_bias, committed_mod)) > acquired_monitor_ua)
          acquired_monitor_ua = magnitude(monitor_error_ua(committed_bias, committed_mod));
        if (magnitude(extinction_error_db(committed_bias, committed_mod)) > acquired_ratio_db)
          acquired_ratio_db = magnitude(extinction_error_db(committed_bias, committed_mod));
        if (window_commits <= 3)
          passes_needed[window_commits] = passes_needed[window_commits] + 1;
      end
      close_window;
    end
  endtask

  task automatic clear_acquisitions;
    integer passes;
    begin
      acquisitions        = 0;
      longest_acquisition = 0.0;
      acquired_monitor_ua = 0.0;
      acquired_ratio_db   = 0.0;
      for (passes = 1; passes <= 3; passes = passes + 1)
        passes_needed[passes] = 0;
    end
  endtask

  task automatic report_acquisitions;
    begin
      $display("  %0d starts: LOCKED after 1, 2 and 3 passes in %0d, %0d and %0d, worst %0.2f periods to the LOCKED rise",
               acquisitions, passes_needed[1], passes_needed[2], passes_needed[3], longest_acquisition);
      $display("  largest errors of the locks: %0.2f uA of mean monitor current, %0.2f dB of extinction ratio",
               acquired_monitor_ua, acquired_ratio_db);
    end
  endtask

  // LOCK FIGURES
  integer locks_judged = 0;
  integer bias_nearest = 0;
  integer mod_nearest = 0;
  real    worst_ratio_db = 0.0;
  real    worst_monitor_ua = 0.0;

  // A window that ends with the bias held at 63, after one pass.
  task automatic window_at_bias_limit;
    integer bias, modulation;
    bias_limit_plant;
    find_lock(bias, modulation);
    reset_to(50, modulation);
    run_passes(1);
  endtask

  // In the lock rows the first pass must lock within 64 comparator periods. Every phase that did
  // not end at a limit must end on one of the two codes around its own target, and the lock must
  // meet the mean and ratio rows. A lock leaves AT_LIMIT low, even where the power phase stopped
  // at a code limit and the trim recovered.
  task automatic check_lock(input string label);
    integer bias, modulation, best_bias, best_mod, phase;
    real    monitor, ratio, periods;
    begin
      bias       = bias_code;
      modulation = mod_code;
      periods    = (lock_time - cal_rise_time) / PERIOD;
      monitor    = plant.mean_monitor_ua(bias, modulation);
      ratio      = plant.ratio_db(bias, modulation);
      best_mod   = nearest_mod(bias);
      best_bias  = nearest_bias(modulation);
      $display("  %0s: from %0d/%0d to %0d/%0d (nearest %0d/%0d), %0.2f uA, %0.2f dB, AT_LIMIT %b, done after %0.2f periods",
               label, window_bias, window_mod, bias, modulation, best_bias, best_mod, monitor,
               ratio, at_limit, periods);
      if (phase_limit[0])
        $display("    power phase ended at bias code %0d, a code limit", picked_bias[0]);
      check(search_done && window_commits == 1,
            $sformatf("%0s: no lock in the first pass (%0d passes committed)", label, window_commits));
      check(locked === 1'b1, $sformatf("%0s: LOCKED low", label));
      check(periods <= 64.0, $sformatf("%0s: search done after %0.2f periods", label, periods));
      check(at_limit === 1'b0, $sformatf("%0s: AT_LIMIT high with a lock", label));
      check(magnitude(monitor - 100.0) <= 5.0,
            $sformatf("%0s: mean monitor current %0.2f uA", label, monitor));
      check(magnitude(ratio - 10.0) <= 1.0, $sformatf("%0s: extinction ratio %0.2f dB", label, ratio));
      for (phase = POWER; phase <= TRIM; phase = phase + 1)
        if (!phase_limit[phase])
          check(phase_around[phase],
                $sformatf("%0s: %0s phase ended on %0d/%0d, not next to its target", label,
                          phase_name(phase), picked_bias[phase], picked_mod[phase]));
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

  // CUTS IN REPEAT PASSES
  integer held_bias, held_mod;             // codes and status of the last completed pass
  reg     held_locked, held_limit;

  task automatic start_from_zero;
    begin
      nominal_plant;
      reset_to(0, 0);
      open_window;
    end
  endtask

  // CAL falls, or SLEEP rises with CAL falling in standby. The cut must land in the phase given.
  task automatic cut_repeat_pass(input string label, input integer phase, input bit by_sleep);
    integer decision;
    begin
      held_bias   = committed_bias;
      held_mod    = committed_mod;
      held_locked = status_locked;
      held_limit  = status_limit;
      decision    = running_decision();
      $display("  %0s, in %0s: TXCAL %b ERMODE %b HOLD %b, working codes %0d/%0d, last commit %0d/%0d with LOCKED %b AT_LIMIT %b",
               label, decision_name(decision), txcal, ermode, hold, bias_code, mod_code, held_bias,
               held_mod, held_locked, held_limit);
      check(window_commits > 0 && !first_pass && phase_at(first_pass, decision) == phase,
            $sformatf("%0s: cut in %0s, not in the %0s phase of a repeat pass", label,
                      decision_name(decision), phase_name(phase)));
      if (by_sleep) begin
        enter_sleep;
        repeat (10) @(posedge clk);
        #7;
        drop_cal;
        leave_sleep;
      end else begin
        drop_cal;
      end
      repeat (10) @(posedge clk);
      check(bias_code == held_bias && mod_code == held_mod && locked === held_locked
            && at_limit === held_limit,
            $sformatf("%0s: left %0d/%0d, LOCKED %b, AT_LIMIT %b, not %0d/%0d, %b, %b", label, bias_code,
                      mod_code, locked, at_limit, held_bias, held_mod, held_locked, held_limit));
    end
  endtask

  // Every commit of a window must leave LOCKED low and AT_LIMIT high.
  task automatic check_beyond(input string label, input integer passes);
    begin
      $display("  %0s: from %0d/%0d, %0d passes, last commit %0d/%0d, LOCKED at %0d commits, AT_LIMIT at %0d",
               label, window_bias, window_mod, window_commits, committed_bias, committed_mod,
               locked_commits, limit_commits);
      check(window_commits >= passes, $sformatf("%0s: %0d passes committed", label, window_commits));
      check(locked_commits == 0 && limit_commits == window_commits,
            $sformatf("%0s: LOCKED high at %0d and AT_LIMIT low at %0d of %0d commits", label,
                      locked_commits, window_commits - limit_commits, window_commits));
    end
  endtask

  // STIMULUS
  integer lock_bias, lock_mod, start_bias, start_mod, bias_offset, mod_offset, index, trial;
  integer before_bias, before_mod, aged, corner, kind;
  integer cut_points [0:4];
  integer cut_phases [0:4];
  integer seed = 7;
  integer start_seed = 11;
  real    temperatures [0:2];
  real    target, shift_ma, offsets [0:3];
  integer expected_pick [0:3];

  initial begin
    build_schedule;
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
    check(locked === 1'b1 && at_limit === 1'b0, "flags before the reset");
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

    // Reset in the ratio phase of a repeat pass with CLK stopped and CAL high. The bias DAC is
    // short, so the second pass commits AT_LIMIT for the reset to clear.
    bias_limit_plant;
    start_clock;
    repeat (4) @(posedge clk);
    open_window;
    wait_commits(2, commit_rises(2) + 8);
    check(locked === 1'b0 && at_limit === 1'b1, "AT_LIMIT low before the reset in a window");
    wait_loads(pass_length(1'b1) + pass_length(1'b0) + 14, 50);
    check(ermode === 1'b1, "ERMODE low before the reset in the ratio phase");
    stop_clock;
    last_reset_fall = $realtime;
    rst_n = 1'b0;
    committed_bias = 45;
    committed_mod  = 44;
    #0.1;
    $display("  reset in a repeat pass, CAL high: codes %0d/%0d, CALSEL %b, ERMODE %b, INTRST %b",
             bias_code, mod_code, calsel, ermode, intrst);
    check(bias_code === 6'd45 && mod_code === 6'd44, "INIT codes not on the pins in reset");
    check({txcal, calsel, ermode, intrst, hold, locked, at_limit, ready} === 8'b00010000,
          $sformatf("flags in reset %b", {txcal, calsel, ermode, intrst, hold, locked, at_limit, ready}));
    window_open = 1'b0;
    #200;
    drop_cal;
    rst_n = 1'b1;
    #200;
    nominal_plant;
    plant.temperature = 85.0;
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
             strobes, loads, hold_pulses, shortest_settle);
    check(strobes == 18 && loads == 18, "not 18 decisions in a window");
    check(hold_pulses == 3, $sformatf("%0d HOLD periods in a window, not 3", hold_pulses));
    check(shortest_settle == PERIOD, $sformatf("codes settle %0.1f ns", shortest_settle));
    check_lock("-40 C");
    close_window;

    // AT_LIMIT
    // Each DAC fault runs one pass, which must commit AT_LIMIT with LOCKED low, and CAL falls in
    // the repeat pass. A window with the fault mostly undone follows. The status must stay
    // through that window and change at its commit, which must lock in the first pass.
    begin_case("8 AT_LIMIT with a code held at a limit");
    window_at_bias_limit;
    $display("  bias short: codes %0d/%0d, AT_LIMIT %b, power error at 63 %0.2f", bias_code,
             mod_code, at_limit, power_error(63, mod_code));
    check(locked === 1'b0 && at_limit === 1'b1 && bias_code == 63 && power_error(63, mod_code) < 0.0,
          "bias not held at 63 with AT_LIMIT");
    close_window;
    set_dacs(1.0, 0.0, 1.0, 0.0);
    open_window;
    wait_loads(17, 60);
    $display("  next window before its commit: LOCKED %b, AT_LIMIT %b", locked, at_limit);
    check(locked === 1'b0 && at_limit === 1'b1, "status of the window before not kept up to the commit");
    wait_search;
    check_lock("85 C aged, nominal DACs, next window");
    close_window;

    // Bias DAC with 2 mA standing at 25 C: bias wanted below 0.
    nominal_plant;
    set_dacs(1.0, 2.0, 1.0, 0.0);
    find_lock(lock_bias, lock_mod);
    reset_to(6, lock_mod);
    run_passes(1);
    $display("  bias long: codes %0d/%0d, AT_LIMIT %b, power error at 0 %0.2f", bias_code,
             mod_code, at_limit, power_error(0, mod_code));
    check(locked === 1'b0 && at_limit === 1'b1 && bias_code == 0 && power_error(0, mod_code) > 0.0,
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
    run_passes(1);
    $display("  modulation short: codes %0d/%0d, AT_LIMIT %b, ratio error at 63 %0.2f", bias_code,
             mod_code, at_limit, ratio_error(bias_code, 63));
    check(locked === 1'b0 && at_limit === 1'b1 && mod_code == 63 && ratio_error(bias_code, 63) < 0.0,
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
    run_passes(1);
    $display("  modulation long: codes %0d/%0d, AT_LIMIT %b, ratio error at 0 %0.2f", bias_code,
             mod_code, at_limit, ratio_error(bias_code, 0));
    check(locked === 1'b0 && at_limit === 1'b1 && mod_code == 0 && ratio_error(bias_code, 0) > 0.0,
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
    check(locked === 1'b0 && at_limit === 1'b1 && bias_code == 63, "no AT_LIMIT at bias code 63 before the cuts");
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
    check(bias_code == held_bias && mod_code == held_mod && locked === 1'b0 && at_limit === 1'b1,
          $sformatf("cut windows left %0d/%0d, LOCKED %b, AT_LIMIT %b, not %0d/%0d, 0, 1", bias_code,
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
    // The window before commits bias code 0 with AT_LIMIT, and 200 us of SLEEP with CLK stopped
    // must leave codes and status as they were.
    begin_case("15 long standby with CLK stopped");
    nominal_plant;
    set_dacs(1.0, 2.0, 1.0, 0.0);
    find_lock(lock_bias, lock_mod);
    reset_to(6, lock_mod);
    run_passes(1);
    check(locked === 1'b0 && at_limit === 1'b1 && bias_code == 0, "no AT_LIMIT at bias code 0 before the standby");
    close_window;
    held_bias = bias_code;
    held_mod  = mod_code;
    stop_clock;
    enter_sleep;
    for (index = 0; index < 20; index = index + 1) begin
      #10_000;
      check(bias_code == held_bias && mod_code == held_mod && locked === 1'b0 && at_limit === 1'b1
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
    check(bias_code == held_bias && mod_code == held_mod && locked === 1'b0 && at_limit === 1'b1,
          "codes or status changed across the standby");
    $display("  after 200 us of standby: codes %0d/%0d, LOCKED %b, AT_LIMIT %b", bias_code, mod_code,
             locked, at_limit);
    set_dacs(1.0, 0.5, 1.0, 0.0);
    run_window;
    check_lock("0.5 mA standing, after the standby");
    close_window;

    // ACQUISITION FROM THE CODE ENDS
    // Starts with both codes at 0 or at 63, or one at each end, are mostly beyond the first
    // pass's reach, so the repeat pass finishes the search.
    begin_case("16 acquisition from the code ends");
    clear_acquisitions;
    for (index = 0; index < 3; index = index + 1)
      for (aged = 0; aged < 2; aged = aged + 1)
        for (corner = 0; corner < 4; corner = corner + 1) begin
          nominal_plant;
          plant.temperature = temperatures[index];
          plant.aging       = 0.1 * aged;
          reset_to((corner == 0 || corner == 2) ? 0 : 63, (corner == 0 || corner == 3) ? 0 : 63);
          acquire($sformatf("%0.0f C, aging %0.1f", plant.temperature, plant.aging));
        end
    report_acquisitions;

    // TARGETS BEYOND THE DACS
    // The four DAC faults of case 8, each with CAL held for four passes.
    begin_case("17 targets beyond the DACs");
    bias_limit_plant;
    find_lock(lock_bias, lock_mod);
    reset_to(50, lock_mod);
    run_passes(4);
    check_beyond("bias DAC at 75%, 85 C, aged 10%", 4);
    close_window;

    nominal_plant;
    set_dacs(1.0, 2.0, 1.0, 0.0);
    find_lock(lock_bias, lock_mod);
    reset_to(6, lock_mod);
    run_passes(4);
    check_beyond("bias DAC with 2 mA standing", 4);
    close_window;

    nominal_plant;
    set_dacs(1.0, 0.0, 0.5, 0.0);
    reset_to(52, 60);
    run_passes(4);
    check_beyond("modulation DAC at half scale", 4);
    close_window;

    nominal_plant;
    set_dacs(1.0, 0.0, 1.0, 9.0);
    reset_to(14, 8);
    run_passes(4);
    check_beyond("modulation DAC with 9 mA standing", 4);
    close_window;

    // CUTS IN REPEAT PASSES
    // From 0/0 at 25 C the search locks in its second pass (loads 19 to 40), so the cuts fall in
    // the level, ratio and trim phases of a repeat pass. No cut may commit, and the codes and
    // status must stay those of the last completed pass.
    begin_case("18 CAL falling inside a repeat pass");

    // Cuts 2 ns after the rising edge that follows a load
    // After load 24 the high phase has just raised TXCAL.
    cut_points[0] = 20;  cut_phases[0] = LOW;
    cut_points[1] = 24;  cut_phases[1] = HIGH;
    cut_points[2] = 27;  cut_phases[2] = HIGH;
    cut_points[3] = 32;  cut_phases[3] = RATIO;
    cut_points[4] = 38;  cut_phases[4] = TRIM;
    for (index = 0; index < 5; index = index + 1) begin
      start_from_zero;
      wait_loads(cut_points[index], 200);
      #20;
      cut_repeat_pass($sformatf("after load %0d", cut_points[index]), cut_phases[index], 1'b0);
    end

    // Cuts in the compare period after a strobe
    // Strobes 22 and 30 leave TXCAL held, and strobes 34 and 39 are switches with HOLD high.
    cut_points[0] = 22;  cut_phases[0] = LOW;
    cut_points[1] = 30;  cut_phases[1] = HIGH;
    cut_points[2] = 34;  cut_phases[2] = RATIO;
    cut_points[3] = 39;  cut_phases[3] = TRIM;
    for (index = 0; index < 4; index = index + 1) begin
      start_from_zero;
      wait_strobes(cut_points[index], 200);
      #4;
      cut_repeat_pass($sformatf("after strobe %0d", cut_points[index]), cut_phases[index], 1'b0);
    end

    // Cuts 1 ns before a commit
    // The commit of the second pass would lock. With the modulation DAC at half scale, the third
    // pass would commit AT_LIMIT at 188 periods.
    start_from_zero;
    wait_strobes(pass_length(1'b1) + pass_length(1'b0), 200);
    #18;
    cut_repeat_pass("1 ns before the commit of the second pass", TRIM, 1'b0);

    nominal_plant;
    set_dacs(1.0, 0.0, 0.5, 0.0);
    reset_to(52, 60);
    open_window;
    wait_strobes(pass_length(1'b1) + 2 * pass_length(1'b0), 200);
    #18;
    cut_repeat_pass("1 ns before the commit of the third pass", TRIM, 1'b0);

    // SLEEP in the high phase
    // The next window must start with a first pass from the codes of the last commit.
    start_from_zero;
    wait_loads(28, 200);
    #20;
    cut_repeat_pass("SLEEP after load 28", HIGH, 1'b1);
    acquire("next window after the SLEEP");

    // WIDE STEPS AT THE CODE LIMITS
    // The 32-code steps that open the level phases are the ones cut at the code limits. Every
    // window must lock within the acquisition time. Each 32-code step is printed, each of the
    // four kinds must be cut at least once, and so must the 8-trade step of a first pass.
    begin_case("19 wide steps at the code limits");
    clear_acquisitions;
    wide_log         = 1'b1;
    ratio_cuts       = 0;
    first_trade_cuts = 0;
    for (kind = 0; kind < 4; kind = kind + 1)
      wide_cuts[kind] = 0;

    // From 0/63 at 85 C the repeat pass starts near bias 49, so its bias step up is cut at 63.
    // At -40 C it starts near bias 24 and neither step is cut.
    for (index = 2; index >= 0; index = index - 2) begin
      nominal_plant;
      plant.temperature = temperatures[index];
      reset_to(0, 63);
      acquire($sformatf("%0.0f C from 0/63", plant.temperature));
    end

    // A first pass with the bias DAC short commits bias 63. The DAC then rises to 88%, which
    // puts the target near bias 60, and the modulation step up from about 53 is cut at 63.
    bias_limit_plant;
    find_lock(lock_bias, lock_mod);
    reset_to(50, lock_mod);
    open_window;
    wait_commits(1, commit_rises(1) + 8);
    set_dacs(0.88, 0.0, 1.0, 0.0);
    finish_acquisition("repeat pass from bias 63, bias DAC from 75% to 88%");

    // The same at bias 0, with 2 mA standing in the bias DAC for the first pass and 1.7 mA after.
    // Its bias step up from 0 is not cut.
    nominal_plant;
    set_dacs(1.0, 2.0, 1.0, 0.0);
    find_lock(lock_bias, lock_mod);
    reset_to(6, lock_mod);
    open_window;
    wait_commits(1, commit_rises(1) + 8);
    set_dacs(1.0, 1.7, 1.0, 0.0);
    finish_acquisition("repeat pass from bias 0, 2 mA then 1.7 mA standing");

    // From 0/0 at 85 C the first pass commits codes below 32. Standing currents of 1.7 mA in
    // the bias DAC and 6 mA in the modulation DAC at 25 C then put both level targets below
    // them, so both steps down are cut at 0.
    nominal_plant;
    plant.temperature = 85.0;
    reset_to(0, 0);
    open_window;
    wait_commits(1, commit_rises(1) + 8);
    $display("    first pass committed %0d/%0d", committed_bias, committed_mod);
    plant.temperature = 25.0;
    set_dacs(1.0, 1.7, 1.0, 6.0);
    finish_acquisition("repeat pass from 85 C to 25 C with both DACs standing");

    // With the modulation DAC at half scale, the first pass from 52/60 trades towards more
    // modulation and its 8-trade step is cut at 63. The DAC then rises to 70% for the repeat.
    nominal_plant;
    set_dacs(1.0, 0.0, 0.5, 0.0);
    reset_to(52, 60);
    open_window;
    wait_commits(1, commit_rises(1) + 8);
    set_dacs(1.0, 0.0, 0.7, 0.0);
    finish_acquisition("repeat pass after a modulation DAC at half scale, DAC at 70%");

    wide_log = 1'b0;
    $display("  %0d trades cut at a limit, %0d of them 8-trade steps of a first pass", ratio_cuts,
             first_trade_cuts);
    check(first_trade_cuts > 0, "no 8-trade step of a first pass was cut");
    for (kind = 0; kind < 4; kind = kind + 1) begin
      $display("  %0s: cut %0d times", wide_name(kind), wide_cuts[kind]);
      check(wide_cuts[kind] > 0, $sformatf("no step of %0s was cut", wide_name(kind)));
    end
    report_acquisitions;

    // RANDOM STARTS
    // The plant spread of case 9, with starts drawn over the whole code range.
    begin_case("20 random starts");
    clear_acquisitions;
    for (trial = 0; trial < 200; trial = trial + 1) begin
      nominal_plant;
      plant.temperature   = -40.0 + 125.0 * ($urandom(start_seed) % 10001) / 10000.0;
      plant.aging         = 0.1 * ($urandom(start_seed) % 10001) / 10000.0;
      plant.tia_offset_mv = -1.0 + 2.0 * ($urandom(start_seed) % 10001) / 10000.0;
      set_dacs(0.97 + 0.06 * ($urandom(start_seed) % 10001) / 10000.0, 0.0,
               0.97 + 0.06 * ($urandom(start_seed) % 10001) / 10000.0, 0.0);
      start_bias = $urandom(start_seed) % 64;
      start_mod  = $urandom(start_seed) % 64;
      reset_to(start_bias, start_mod);
      acquire($sformatf("trial %0d, %0.1f C, aging %0.3f", trial, plant.temperature, plant.aging));
    end
    report_acquisitions;

    $display("\nfinal bias on the nearest code in %0d of %0d locks, modulation in %0d", bias_nearest,
             locks_judged, mod_nearest);
    $display("largest lock errors: %0.2f uA of mean monitor current, %0.2f dB of extinction ratio",
             worst_monitor_ua, worst_ratio_db);
    $display("%0d end states judged against the lock limits", end_states);
    $display("failures = %0d", failures);
    $display("false_locks = %0d", false_locks);
    $display("missed_locks = %0d", missed_locks);
    $finish;
  end

  initial begin
    #5_000_000;
    $display("FAIL %0.1f ns: %0s: the bench timed out", $realtime, case_name);
    $fatal(1, "logic bench timed out");
  end

endmodule
