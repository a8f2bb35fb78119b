// Single-vector wrapper of the sequencer for ngspice d_cosim.
`timescale 1ns/1ps

module sequencer_cosim (
    input  wire [16:0] inputs,   // CLK RST_N CAL CMP SLEEP BIAS_INIT[5:0] MOD_INIT[5:0]
    output wire [19:0] outputs   // BIAS_CODE[5:0] MOD_CODE[5:0] TXCAL CALSEL ERMODE INTRST HOLD LOCKED AT_LIMIT READY
);

  sequencer core (
      .CLK       (inputs[16]),
      .RST_N     (inputs[15]),
      .CAL       (inputs[14]),
      .CMP       (inputs[13]),
      .SLEEP     (inputs[12]),
      .BIAS_INIT (inputs[11:6]),
      .MOD_INIT  (inputs[5:0]),
      .BIAS_CODE (outputs[19:14]),
      .MOD_CODE  (outputs[13:8]),
      .TXCAL     (outputs[7]),
      .CALSEL    (outputs[6]),
      .ERMODE    (outputs[5]),
      .INTRST    (outputs[4]),
      .HOLD      (outputs[3]),
      .LOCKED    (outputs[2]),
      .AT_LIMIT  (outputs[1]),
      .READY     (outputs[0])
  );

endmodule
