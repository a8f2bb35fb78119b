// Temperature and aging sweep of the real-number model, with its records.
`timescale 1ns/1ps

module model_sweep;

  reg       clk = 1'b0;
  reg       clock_on = 1'b0;
  reg       rst_n;              // unknown until the first reset, as at power-up
  reg       cal = 1'b0;
  reg [5:0] bias_init = 6'd0;
  reg [5:0] mod_init = 6'd0;
  wire [5:0] bias_code, mod_code;
  wire       locked, at_limit;

  duiker_beam_model model (
      .CLK       (clk),
      .RST_N     (rst_n),
      .CAL       (cal),
      .BIAS_INIT (bias_init),
      .MOD_INIT  (mod_init),
      .BIAS_CODE (bias_code),
      .MOD_CODE  (mod_code),
      .LOCKED    (locked),
      .AT_LIMIT  (at_limit)
  );

  // 25 MHz, stopped low
  always #20 clk = clock_on ? ~clk : 1'b0;

  // LOCK POINT OF THE LASER
  // 4 mW of mean light at 10 dB: 0.7273 mW low and 7.273 mW high.
  function automatic integer clamp(input integer value);
    clamp = (value < 0) ? 0 : (value > 63) ? 63 : value;
  endfunction

  function automatic integer lock_bias_code(input real celsius, input real loss);
    lock_bias_code = $rtoi((model.plant.threshold_ma(celsius)
                     + 0.72727 / model.plant.slope_w_per_a(celsius, loss)) / 0.05 + 0.5);
  endfunction

  function automatic integer lock_mod_code(input real celsius, input real loss);
    lock_mod_code = $rtoi(6.5455 / model.plant.slope_w_per_a(celsius, loss) / 0.2 + 0.5);
  endfunction

  // BURST FIGURES AT THE CODES IN USE
  function automatic real power_db();
    power_db = 10.0 * $log10(model.plant.power_mw(bias_code, mod_code) / 4.0);
  endfunction

  function automatic real ratio_error_db();
    ratio_error_db = model.plant.ratio_db(bias_code, mod_code) - 10.0;
  endfunction

  function automatic real monitor_ua();
    monitor_ua = model.plant.mean_monitor_ua(bias_code, mod_code);
  endfunction

  function automatic real magnitude(input real value);
    magnitude = (value < 0.0) ? -value : value;
  endfunction

  // SEQUENCES
  task automatic reset_to(input integer bias, input integer modulation);
    begin
      cal = 1'b0;
      clock_on = 1'b0;
      #100;
      rst_n = 1'b0;
      bias_init = clamp(bias);
      mod_init = clamp(modulation);
      #100;
      rst_n = 1'b1;
      clock_on = 1'b1;
      repeat (4) @(posedge clk);
    end
  endtask

  // CAL rises between edges, stays high for 64 comparator periods and falls with CLK running.
  task automatic calibrate();
    begin
      @(posedge clk);
      #7 cal = 1'b1;
      repeat (64) @(posedge clk);
      #7 cal = 1'b0;
      repeat (3) @(posedge clk);
      if (locked !== 1'b1)
        $fatal(1, "model: no lock after a window at %0.1f C", model.plant.temperature);
    end
  endtask

  task automatic set_laser(input real celsius, input real loss);
    begin
      model.plant.temperature = celsius;
      model.plant.aging = loss;
    end
  endtask

  // AGREEMENT LOCK
  // From codes 8 LSB off at the corner's temperature, both ways.
  task automatic lock_from_offset(input real celsius, input integer offset, input string name);
    begin
      set_laser(celsius, 0.0);
      reset_to(lock_bias_code(celsius, 0.0) + offset, lock_mod_code(celsius, 0.0) + offset);
      calibrate();
      $display("lock_%0s_bias = %0d", name, bias_code);
      $display("lock_%0s_mod = %0d", name, mod_code);
      $display("lock_%0s_monitor_ua = %0.4f", name, monitor_ua());
      $display("lock_%0s_at_limit = %0d", name, at_limit);
    end
  endtask

  // STABILITY SWEEP
  // One window at each point from the codes of the point before, then a burst at those codes.
  // The sweep starts at the corner's temperature, where the agreement lock left the codes, and
  // runs down to -40 C, up to 85 C, then back down with the slope aged by 10%.
  real worst_power_db = 0.0;
  real worst_ratio_db = 0.0;

  task automatic sweep_point(input real celsius, input real loss);
    begin
      set_laser(celsius, loss);
      calibrate();
      $display("point temperature %6.1f aging %4.2f bias %2d mod %2d at_limit %0d power_db %8.4f er_db %8.4f monitor_ua %8.3f",
               celsius, loss, bias_code, mod_code, at_limit, power_db(), ratio_error_db(), monitor_ua());
      if (magnitude(power_db()) > worst_power_db)
        worst_power_db = magnitude(power_db());
      if (magnitude(ratio_error_db()) > worst_ratio_db)
        worst_ratio_db = magnitude(ratio_error_db());
    end
  endtask

  task automatic run_sweep(input real corner_celsius);
    real celsius;
    begin
      lock_from_offset(corner_celsius, -8, "minus");
      lock_from_offset(corner_celsius, 8, "plus");

      for (celsius = corner_celsius; celsius >= -40.0; celsius = celsius - 5.0)
        sweep_point(celsius, 0.0);
      for (celsius = celsius + 10.0; celsius <= 85.0; celsius = celsius + 5.0)
        sweep_point(celsius, 0.0);
      for (celsius = 85.0; celsius >= -40.0; celsius = celsius - 5.0)
        sweep_point(celsius, 0.1);

      $display("power_dev_db = %0.4f", worst_power_db);
      $display("er_dev_db = %0.4f", worst_ratio_db);
    end
  endtask

  // ACQUISITION FROM THE CODE ENDS
  // CAL stays high until LOCKED rises, within a bound, so that the sequencer runs repeat passes
  // after each pass that did not lock. A start that never locks counts as the bound.
  localparam integer ACQUIRE_BOUND = 400;    // comparator periods

  real    acquire_periods_worst = 0.0;
  real    acquire_monitor_worst = 0.0;
  real    acquire_ratio_worst = 0.0;
  real    cal_time = 0.0;
  real    lock_time = 0.0;
  integer passes = 0;
  reg     record_passes = 1'b0;
  real    start_celsius, start_loss;
  integer start_bias, start_mod;

  always @(posedge locked)
    lock_time = $realtime;

  // A pass commits on the falling edge that loads its last nearer code.
  always @(negedge clk)
    if (cal === 1'b1 && model.sequencer.committing === 1'b1) begin
      #1;
      passes = passes + 1;
      if (record_passes)
        $display("pass temperature %6.1f aging %4.2f start %2d/%2d pass %0d periods %7.2f bias %2d mod %2d locked %0d at_limit %0d",
                 start_celsius, start_loss, start_bias, start_mod, passes,
                 ($realtime - 1.0 - cal_time) / 40.0, model.sequencer.bias_committed,
                 model.sequencer.mod_committed, locked, at_limit);
    end

  task automatic open_window(input real celsius, input real loss, input integer bias,
                             input integer modulation);
    begin
      start_celsius = celsius;
      start_loss = loss;
      start_bias = bias;
      start_mod = modulation;
      set_laser(celsius, loss);
      reset_to(bias, modulation);
      passes = 0;
      @(posedge clk);
      #7 cal = 1'b1;
      cal_time = $realtime;
    end
  endtask

  task automatic close_window();
    begin
      #7 cal = 1'b0;
      repeat (3) @(posedge clk);
    end
  endtask

  task automatic acquire(input real celsius, input real loss, input integer bias,
                         input integer modulation);
    real periods;
    begin
      open_window(celsius, loss, bias, modulation);
      repeat (ACQUIRE_BOUND)
        if (locked !== 1'b1)
          @(posedge clk);
      periods = (locked === 1'b1) ? (lock_time - cal_time) / 40.0 : ACQUIRE_BOUND;
      close_window();

      $display("acquire temperature %6.1f aging %4.2f start %2d/%2d locked %0d periods %7.2f passes %0d bias %2d mod %2d at_limit %0d monitor_pct %7.3f er_db %8.4f",
               celsius, loss, bias, modulation, locked, periods, passes, bias_code, mod_code,
               at_limit, monitor_ua() - 100.0, ratio_error_db());
      if (periods > acquire_periods_worst)
        acquire_periods_worst = periods;
      if (magnitude(monitor_ua() - 100.0) > magnitude(acquire_monitor_worst))
        acquire_monitor_worst = monitor_ua() - 100.0;
      if (magnitude(ratio_error_db()) > magnitude(acquire_ratio_worst))
        acquire_ratio_worst = ratio_error_db();
    end
  endtask

  // One window of a fixed length from one start, as the system bench holds CAL.
  task automatic hold_window(input real celsius, input integer bias, input integer modulation,
                             input integer periods);
    begin
      open_window(celsius, 0.0, bias, modulation);
      repeat (periods) @(posedge clk);
      close_window();
      $display("after temperature %6.1f start %2d/%2d periods %0d bias %2d mod %2d locked %0d at_limit %0d monitor_pct %7.3f er_db %8.4f",
               celsius, bias, modulation, periods, bias_code, mod_code, locked, at_limit,
               monitor_ua() - 100.0, ratio_error_db());
    end
  endtask

  task automatic acquire_from_ends(input real celsius, input real loss);
    begin
      acquire(celsius, loss, 0, 0);
      acquire(celsius, loss, 63, 63);
      acquire(celsius, loss, 0, 63);
      acquire(celsius, loss, 63, 0);
    end
  endtask

  // The monitor error is in % of 100 uA, signed, and the extinction-ratio error in dB.
  task automatic run_acquisition();
    begin
      acquire_from_ends(-40.0, 0.0);
      acquire_from_ends(25.0, 0.0);
      acquire_from_ends(85.0, 0.0);
      acquire_from_ends(-40.0, 0.1);
      acquire_from_ends(25.0, 0.1);
      acquire_from_ends(85.0, 0.1);
      $display("acquire_periods = %0.2f", acquire_periods_worst);
      $display("acquire_monitor_pct = %0.3f", acquire_monitor_worst);
      $display("acquire_er_db = %0.4f", acquire_ratio_worst);
    end
  endtask

  // DAC LINEARITY
  // End-point INL and DNL of a table through its output stage, in LSB.
  function automatic real table_ma(input integer which, input integer code);
    table_ma = which ? model.plant.modulation_ma[code] : model.plant.bias_ma[code];
  endfunction

  task automatic linearity(input string name, input integer which);
    integer index, worst_inl_code, worst_dnl_code;
    real step, inl, dnl, worst_inl, worst_dnl;
    begin
      step = (table_ma(which, 63) - table_ma(which, 0)) / 63.0;
      worst_inl = 0.0;
      worst_dnl = 0.0;
      worst_inl_code = 0;
      worst_dnl_code = 1;
      for (index = 0; index < 64; index = index + 1) begin
        inl = (table_ma(which, index) - table_ma(which, 0) - index * step) / step;
        if (magnitude(inl) > magnitude(worst_inl)) begin
          worst_inl = inl;
          worst_inl_code = index;
        end
        if (index > 0) begin
          dnl = (table_ma(which, index) - table_ma(which, index - 1)) / step - 1.0;
          if (magnitude(dnl) > magnitude(worst_dnl)) begin
            worst_dnl = dnl;
            worst_dnl_code = index;
          end
        end
      end
      $display("linearity %0s lsb_ua %0.3f inl_lsb %0.3f at %0d dnl_lsb %0.3f at %0d",
               name, 1e3 * step, worst_inl, worst_inl_code, worst_dnl, worst_dnl_code);
    end
  endtask

  // MAIN
  string  parameters, mode;
  real    corner_celsius;
  integer window_bias, window_mod, window_periods;

  initial begin
    if (!$value$plusargs("parameters=%s", parameters))
      $fatal(1, "model: no +parameters=FILE");
    if (!$value$plusargs("mode=%s", mode))
      mode = "sweep";
    model.plant.load_parameters(parameters);

    if (mode == "sweep") begin
      if (!$value$plusargs("temperature=%f", corner_celsius))
        $fatal(1, "model: no +temperature=C");
      run_sweep(corner_celsius);
      run_acquisition();
    end else if (mode == "acquisition") begin
      record_passes = 1'b1;
      run_acquisition();
    end else if (mode == "start") begin
      if (!$value$plusargs("temperature=%f", corner_celsius)
          || !$value$plusargs("bias=%d", window_bias)
          || !$value$plusargs("mod=%d", window_mod)
          || !$value$plusargs("periods=%d", window_periods))
        $fatal(1, "model: the start mode needs +temperature=C +bias=CODE +mod=CODE +periods=N");
      record_passes = 1'b1;
      hold_window(corner_celsius, window_bias, window_mod, window_periods);
    end else if (mode == "linearity") begin
      linearity("bias", 0);
      linearity("modulation", 1);
    end else begin
      $fatal(1, "model: unknown mode %0s", mode);
    end

    $display("model: done");
    $finish;
  end

endmodule
