// Real-number model of duiker-beam: the sequencer closing both loops through the laser.
`timescale 1ns/1ps

module duiker_beam_plant (
    input  wire       CLK,
    input  wire [5:0] BIAS_CODE,
    input  wire [5:0] MOD_CODE,
    input  wire       TXCAL,
    input  wire       CALSEL,
    input  wire       ERMODE,
    input  wire       INTRST,
    input  wire       HOLD,
    output reg        CMP
);

  // BLOCK PARAMETERS
  // Nominal values until load_parameters reads those of a block run. The nominal detection chain
  // neither clips nor leaks, as the logic bench expects.
  real bias_ma [0:63];          // bias DAC through bias_stage, at OUT
  real modulation_ma [0:63];    // modulation DAC through mod_stage, data high
  real reference_low_ua;        // mon_ref sink, DATA low
  real reference_high_ua;       // mon_ref sink, DATA high
  real transimpedance_kohm;
  real tia_offset_mv;           // TOUT less VCM with no input current
  real tout_high_mv;            // TOUT less VCM at its clips
  real tout_low_mv;
  real integrator_gain;         // INTP-INTN per volt at the swap input, one CLK-low half from reset
  real integrator_retention;    // share of INTP-INTN left after one more CLK-low half
  real integrator_high_v;       // INTP-INTN at its clips
  real integrator_low_v;

  // OPERATING POINT
  real temperature;             // laser temperature (C)
  real aging;                   // fraction of slope lost

  integer code;
  initial begin
    for (code = 0; code < 64; code = code + 1) begin
      bias_ma[code]       = 0.05 * code;
      modulation_ma[code] = 0.2 * code;
    end
    reference_low_ua     = 200.0 / 11.0;
    reference_high_ua    = 2000.0 / 11.0;
    transimpedance_kohm  = 5.0;
    tia_offset_mv        = 0.0;
    tout_high_mv         = 1.0e6;
    tout_low_mv          = -1.0e6;
    integrator_gain      = 20.0;
    integrator_retention = 1.0;
    integrator_high_v    = 1.0e6;
    integrator_low_v     = -1.0e6;
    temperature          = 25.0;
    aging                = 0.0;
    CMP                  = 1'b0;
  end

  // Reads 64 bias currents, 64 modulation currents (mA), the two reference levels (uA), the
  // transimpedance (kohm), the TIA offset and the two TOUT clips (mV), then the integrator's gain,
  // retention and two clips (V), separated by white space.
  task automatic load_parameters(input string path);
    integer file, index, count;
    begin
      file = $fopen(path, "r");
      if (file == 0)
        $fatal(1, "model: cannot open %0s", path);
      count = 0;
      for (index = 0; index < 64; index = index + 1)
        count = count + $fscanf(file, "%f", bias_ma[index]);
      for (index = 0; index < 64; index = index + 1)
        count = count + $fscanf(file, "%f", modulation_ma[index]);
      count = count + $fscanf(file, "%f %f %f %f %f %f", reference_low_ua, reference_high_ua,
                              transimpedance_kohm, tia_offset_mv, tout_high_mv, tout_low_mv);
      count = count + $fscanf(file, "%f %f %f %f", integrator_gain, integrator_retention,
                              integrator_high_v, integrator_low_v);
      $fclose(file);
      if (count != 138)
        $fatal(1, "model: %0s holds %0d numbers, not 138", path, count);
      if (transimpedance_kohm <= 0.0)
        $fatal(1, "model: transimpedance %f kohm is not positive", transimpedance_kohm);
      if (!(tout_low_mv < tia_offset_mv && tia_offset_mv < tout_high_mv))
        $fatal(1, "model: TOUT clips %f and %f mV do not bracket the offset", tout_low_mv,
               tout_high_mv);
      if (integrator_gain <= 0.0 || integrator_retention <= 0.0 || integrator_retention > 1.0)
        $fatal(1, "model: integrator gain %f or retention %f out of range", integrator_gain,
               integrator_retention);
      if (!(integrator_low_v < 0.0 && 0.0 < integrator_high_v))
        $fatal(1, "model: integrator clips %f and %f V do not bracket zero", integrator_low_v,
               integrator_high_v);
    end
  endtask

  // LASER AND PHOTODIODE
  // Threshold and slope follow the bench model of the laser, knee included.
  localparam real KNEE_MA = 0.02;
  localparam real RESPONSIVITY = 0.025;  // A/W

  function automatic real threshold_ma(input real celsius);
    threshold_ma = 1.0 + 4.944e-3 * (celsius - 25.0) + 2.872e-5 * (celsius - 25.0) ** 2;
  endfunction

  function automatic real slope_w_per_a(input real celsius, input real loss);
    slope_w_per_a = 0.8 * (1.0 - 0.0025 * (celsius - 25.0)) * (1.0 - loss);
  endfunction

  function automatic real softplus(input real x);
    softplus = (x > 30.0) ? x : $ln(1.0 + $exp(x));
  endfunction

  function automatic real light_mw(input real current_ma);
    light_mw = slope_w_per_a(temperature, aging) * KNEE_MA
             * softplus((current_ma - threshold_ma(temperature)) / KNEE_MA);
  endfunction

  function automatic real monitor_ua(input real light);
    monitor_ua = RESPONSIVITY * light * 1e3;
  endfunction

  // LIGHT AT THE CODES
  function automatic real high_mw(input [5:0] bias, input [5:0] modulation);
    high_mw = light_mw(bias_ma[bias] + modulation_ma[modulation]);
  endfunction

  function automatic real low_mw(input [5:0] bias);
    low_mw = light_mw(bias_ma[bias]);
  endfunction

  function automatic real power_mw(input [5:0] bias, input [5:0] modulation);
    power_mw = 0.5 * (high_mw(bias, modulation) + low_mw(bias));
  endfunction

  function automatic real ratio_db(input [5:0] bias, input [5:0] modulation);
    ratio_db = 10.0 * $log10(high_mw(bias, modulation) / low_mw(bias));
  endfunction

  function automatic real mean_monitor_ua(input [5:0] bias, input [5:0] modulation);
    mean_monitor_ua = monitor_ua(power_mw(bias, modulation));
  endfunction

  // TIA
  function automatic real clipped(input real value, input real low, input real high);
    clipped = (value < low) ? low : (value > high) ? high : value;
  endfunction

  // TOUT less VCM in mV, positive while the light is below the reference.
  function automatic real tout_mv(input data, input [5:0] bias, input [5:0] modulation);
    real light, reference;
    begin
      light     = data ? high_mw(bias, modulation) : low_mw(bias);
      reference = data ? reference_high_ua : reference_low_ua;
      tout_mv   = clipped(transimpedance_kohm * (reference - monitor_ua(light)) + tia_offset_mv,
                          tout_low_mv, tout_high_mv);
    end
  endfunction

  // SWAPS
  // Error at the integrator input, positive while the light is above the reference. Swap and
  // integrator together invert it while DATA is low in the extinction-ratio phase, which also
  // cancels the TIA offset there.
  function automatic real chain_mv(input data, input ratio_mode, input [5:0] bias,
                                    input [5:0] modulation);
    real error;
    begin
      error    = -tout_mv(data, bias, modulation);
      chain_mv = (ratio_mode && !data) ? -error : error;
    end
  endfunction

  // INTEGRATOR
  // INTP-INTN in volts after one more CLK-low half. What the integrator holds loses a little to
  // the pair outputs when the switches close and to the pair's output conductance, so an earlier
  // half weighs slightly less than a later one.
  function automatic real integrated_v(input real held, input real error_mv);
    integrated_v = clipped(integrator_retention * held + 1e-3 * integrator_gain * error_mv,
                           integrator_low_v, integrator_high_v);
  endfunction

  // INTEGRATOR AND COMPARATOR
  // The integrator runs while CLK is low, and the comparator strobes on the rising edge.
  // Codes load on the falling edge, so the half period is sampled just after it.
  real integral = 0.0;          // INTP-INTN (V)
  real sample = 0.0;            // error of this half (mV)
  reg  integrating = 1'b0;

  always @(posedge INTRST)
    integral = 0.0;

  always @(negedge CLK) begin
    #1;
    if (INTRST)
      integral = 0.0;
    integrating = CALSEL && !INTRST && !HOLD;
    sample = chain_mv(TXCAL, ERMODE, BIAS_CODE, MOD_CODE);
  end

  always @(posedge CLK) begin
    if (integrating)
      integral = integrated_v(integral, sample);
    integrating = 1'b0;
    CMP <= (integral > 0.0);
  end

endmodule

module duiker_beam_model (
    input  wire       CLK,
    input  wire       RST_N,
    input  wire       CAL,
    input  wire [5:0] BIAS_INIT,
    input  wire [5:0] MOD_INIT,
    output wire [5:0] BIAS_CODE,
    output wire [5:0] MOD_CODE,
    output wire       LOCKED,
    output wire       AT_LIMIT
);

  wire cmp, txcal, calsel, ermode, intrst, hold;

  sequencer sequencer (
      .CLK       (CLK),
      .RST_N     (RST_N),
      .CAL       (CAL),
      .CMP       (cmp),
      .SLEEP     (1'b0),
      .BIAS_INIT (BIAS_INIT),
      .MOD_INIT  (MOD_INIT),
      .BIAS_CODE (BIAS_CODE),
      .MOD_CODE  (MOD_CODE),
      .TXCAL     (txcal),
      .CALSEL    (calsel),
      .ERMODE    (ermode),
      .INTRST    (intrst),
      .HOLD      (hold),
      .LOCKED    (LOCKED),
      .AT_LIMIT  (AT_LIMIT),
      .READY     ()
  );

  duiker_beam_plant plant (
      .CLK       (CLK),
      .BIAS_CODE (BIAS_CODE),
      .MOD_CODE  (MOD_CODE),
      .TXCAL     (txcal),
      .CALSEL    (calsel),
      .ERMODE    (ermode),
      .INTRST    (intrst),
      .HOLD      (hold),
      .CMP       (cmp)
  );

endmodule
