// Reset test of the calibration sequencer: no output bit may be unknown after reset.
`timescale 1ns/1ps

module reset_tb;

  localparam real PERIOD = 40.0;

  // DESIGNS AND PLANTS
  // One sequencer is awake and one in standby, both driven alike.
  reg        clk;
  reg        clock_on = 1'b0;
  reg        rst_n;
  reg        cal;
  reg  [5:0] bias_init = 6'd33;
  reg  [5:0] mod_init = 6'd21;
  wire [5:0] bias_code [0:1];
  wire [5:0] mod_code [0:1];
  wire       cmp [0:1];
  wire       txcal [0:1];
  wire       calsel [0:1];
  wire       ermode [0:1];
  wire       intrst [0:1];
  wire       hold [0:1];
  wire       locked [0:1];
  wire       at_limit [0:1];
  wire       ready [0:1];

  genvar level;
  generate
    for (level = 0; level < 2; level = level + 1) begin : standby
      sequencer dut (
          .CLK       (clk),
          .RST_N     (rst_n),
          .CAL       (cal),
          .CMP       (cmp[level]),
          .SLEEP     (level == 1),
          .BIAS_INIT (bias_init),
          .MOD_INIT  (mod_init),
          .BIAS_CODE (bias_code[level]),
          .MOD_CODE  (mod_code[level]),
          .TXCAL     (txcal[level]),
          .CALSEL    (calsel[level]),
          .ERMODE    (ermode[level]),
          .INTRST    (intrst[level]),
          .HOLD      (hold[level]),
          .LOCKED    (locked[level]),
          .AT_LIMIT  (at_limit[level]),
          .READY     (ready[level])
      );

      duiker_beam_plant plant (
          .CLK       (clk),
          .BIAS_CODE (bias_code[level]),
          .MOD_CODE  (mod_code[level]),
          .TXCAL     (txcal[level]),
          .CALSEL    (calsel[level]),
          .ERMODE    (ermode[level]),
          .INTRST    (intrst[level]),
          .HOLD      (hold[level]),
          .CMP       (cmp[level])
      );
    end
  endgenerate

  // CLK is unknown until it first runs, and keeps its level when it stops.
  always #(PERIOD / 2.0) if (clock_on) clk = (clk === 1'b1) ? 1'b0 : 1'b1;

  // UNKNOWN OUTPUT BITS
  integer unknowns = 0;

  task automatic count_unknowns(input string when);
    reg [19:0] outputs;
    integer    sleep, bit_index, found;
    for (sleep = 0; sleep < 2; sleep = sleep + 1) begin
      outputs = {bias_code[sleep], mod_code[sleep], txcal[sleep], calsel[sleep], ermode[sleep],
                 intrst[sleep], hold[sleep], locked[sleep], at_limit[sleep], ready[sleep]};
      found = 0;
      for (bit_index = 0; bit_index < 20; bit_index = bit_index + 1)
        if (outputs[bit_index] === 1'bx || outputs[bit_index] === 1'bz)
          found = found + 1;
      unknowns = unknowns + found;
      $display("%0s, SLEEP %0d: BIAS_CODE %b MOD_CODE %b TXCAL %b CALSEL %b ERMODE %b INTRST %b HOLD %b LOCKED %b AT_LIMIT %b READY %b, %0d unknown",
               when, sleep, bias_code[sleep], mod_code[sleep], txcal[sleep], calsel[sleep],
               ermode[sleep], intrst[sleep], hold[sleep], locked[sleep], at_limit[sleep],
               ready[sleep], found);
    end
  endtask

  // STIMULUS
  initial begin
    // POWER-UP WITH CLK, RST_N AND CAL UNKNOWN
    #5;
    rst_n = 1'b0;
    #10;
    count_unknowns("power-up, reset with CLK and CAL unknown");

    clock_on = 1'b1;
    repeat (4) @(posedge clk);
    #5;
    count_unknowns("power-up, reset with CLK running and CAL unknown");

    cal = 1'b0;
    #20;
    rst_n = 1'b1;
    repeat (4) @(posedge clk);
    #5;
    count_unknowns("power-up, after release with CLK running");

    // CLK RUNNING
    @(posedge clk);
    #7;
    cal = 1'b1;
    repeat (20) @(posedge clk);
    #3;
    rst_n = 1'b0;
    #0.1;
    count_unknowns("in a window, reset with CLK running");
    repeat (3) @(posedge clk);
    #5;
    count_unknowns("in a window, reset held for three CLK periods");
    rst_n = 1'b1;
    repeat (4) @(posedge clk);
    #5;
    count_unknowns("after release with CAL high");
    cal = 1'b0;
    @(posedge clk);
    #7;
    cal = 1'b1;
    repeat (70) @(posedge clk);
    #5;
    count_unknowns("after a search");
    rst_n = 1'b0;
    #0.1;
    count_unknowns("after a search, reset with CLK running");
    cal = 1'b0;
    rst_n = 1'b1;

    // CLK STOPPED
    repeat (4) @(posedge clk);
    #7;
    cal = 1'b1;
    repeat (30) @(posedge clk);
    @(negedge clk);
    #5;
    clock_on = 1'b0;
    rst_n = 1'b0;
    #0.1;
    count_unknowns("in a window, reset with CLK stopped and CAL high");
    #500;
    rst_n = 1'b1;
    #0.1;
    count_unknowns("after release with CLK stopped and CAL high");
    clock_on = 1'b1;
    repeat (4) @(posedge clk);
    #7;
    cal = 1'b0;
    @(posedge clk);
    #7;
    cal = 1'b1;
    repeat (70) @(posedge clk);
    @(posedge clk);
    #5;
    clock_on = 1'b0;
    cal = 1'b0;
    #100;
    bias_init = 6'd50;
    mod_init  = 6'd12;
    rst_n = 1'b0;
    #0.1;
    count_unknowns("after a search, reset with CLK stopped high");
    rst_n = 1'b1;
    #500;
    count_unknowns("after release with CLK stopped");

    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

  initial begin
    #1_000_000;
    $fatal(1, "reset test timed out");
  end

endmodule
