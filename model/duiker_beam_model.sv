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
  // Nominal values until load_parameters reads those of a block run.
  real bias_ma [0:63];          // bias DAC through bias_stage, at OUT
  real modulation_ma [0:63];    // modulation DAC through mod_stage, data high
  real reference_low_ua;        // mon_ref sink, DATA low
  real reference_high_ua;       // mon_ref sink, DATA high
  real transimpedance_kohm;
  real tia_offset_mv;           // TOUT less VCM with no input current

  // OPERATING POINT
  real temperature;             // laser temperature (C)
  real aging;                   // fraction of slope lost

  integer code;
  initial begin
    for (code = 0; code < 64; code = code + 1) begin
      bias_ma[code]       = 0.05 * code;
      modulation_ma[code] = 0.2 * code;
    end
    reference_low_ua   = 200.0 / 11.0;
    reference_high_ua  = 2000.0 / 11.0;
    transimpedance_kohm = 5.0;
    tia_offset_mv      = 0.0;
    temperature        = 25.0;
    aging              = 0.0;
    CMP                = 1'b0;
  end

  // Reads 64 bias currents, 64 modulation currents (mA), the two reference levels (uA),
  // the transimpedance (kohm) and the TIA offset (mV), separated by white space.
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
      count = count + $fscanf(file, "%f %f %f %f", reference_low_ua, reference_high_ua,
                              transimpedance_kohm, tia_offset_mv);
      $fclose(file);
      if (count != 132)
        $fatal(1, "model: %0s holds %0d numbers, not 132", path, count);
      if (transimpedance_kohm <= 0.0)
        $fatal(1, "model: transimpedance %f kohm is not positive", transimpedance_kohm);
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

  // DETECTION CHAIN
  // Error at TOUT, positive while the light is above the reference. Swap and integrator
  // together invert it while DATA is low in the extinction-ratio phase, which also cancels
  // the TIA offset there.
  function automatic real chain_mv(input data, input ratio_mode, input [5:0] bias,
                                    input [5:0] modulation);
    real light, reference, error;
    begin
      light     = data ? high_mw(bias, modulation) : low_mw(bias);
      reference = data ? reference_high_ua : reference_low_ua;
      error     = transimpedance_kohm * (monitor_ua(light) - reference) - tia_offset_mv;
      chain_mv  = (ratio_mode && !data) ? -error : error;
    end
  endfunction

  // INTEGRATOR AND COMPARATOR
  // The integrator runs while CLK is low, and the comparator strobes on the rising edge.
  // Codes load on the falling edge, so the half period is sampled just after it.
  real integral = 0.0;
  real sample = 0.0;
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
      integral = integral + 20.0 * sample;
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
