// Single-vector wrapper of the sequencer for ngspice d_cosim.
`timescale 1ns/1ps

module sequencer_cosim (
    input  wire [15:0] inputs,   // CLK RST_N CAL CMP BIAS_INIT[5:0] MOD_INIT[5:0]
    output wire [18:0] outputs   // BIAS_CODE[5:0] MOD_CODE[5:0] TXCAL CALSEL ERMODE INTRST HOLD LOCKED AT_LIMIT
);

  sequencer core (
      .CLK       (inputs[15]),
      .RST_N     (inputs[14]),
      .CAL       (inputs[13]),
      .CMP       (inputs[12]),
      .BIAS_INIT (inputs[11:6]),
      .MOD_INIT  (inputs[5:0]),
      .BIAS_CODE (outputs[18:13]),
      .MOD_CODE  (outputs[12:7]),
      .TXCAL     (outputs[6]),
      .CALSEL    (outputs[5]),
      .ERMODE    (outputs[4]),
      .INTRST    (outputs[3]),
      .HOLD      (outputs[2]),
      .LOCKED    (outputs[1]),
      .AT_LIMIT  (outputs[0])
  );

endmodule
