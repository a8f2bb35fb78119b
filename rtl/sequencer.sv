// Calibration sequencer for the average-power and extinction-ratio loops.
`timescale 1ns/1ps

module sequencer (
    input  wire       CLK,
    input  wire       RST_N,
    input  wire       CAL,
    input  wire       CMP,
    input  wire       SLEEP,
    input  wire [5:0] BIAS_INIT,
    input  wire [5:0] MOD_INIT,
    output wire [5:0] BIAS_CODE,
    output wire [5:0] MOD_CODE,
    output reg        TXCAL,
    output wire       CALSEL,
    output reg        ERMODE,
    output wire       INTRST,
    output reg        HOLD,
    output reg        LOCKED,
    output reg        AT_LIMIT,
    output reg        READY
);

  // SCHEDULE
  // The first pass of a window searches power, ratio and trim from the codes in use, as the lock
  // rows measure it. A repeat pass first sets the bias from the low light level alone and the
  // modulation from the high level alone, each over the whole code range, then runs the ratio
  // and trim phases with short steps. Far from the lock point a decision that sums both levels
  // saturates the TIA and integrator and follows the order of the two halves, while one level
  // held for both halves gives a decision of the right sign.
  localparam [2:0] PHASE_POWER = 3'd0;
  localparam [2:0] PHASE_RATIO = 3'd1;
  localparam [2:0] PHASE_TRIM  = 3'd2;
  localparam [2:0] PHASE_LOW   = 3'd3;  // bias against the low level, TXCAL held low
  localparam [2:0] PHASE_HIGH  = 3'd4;  // modulation against the high level, TXCAL held high

  localparam [1:0] KIND_STEP   = 2'd0;
  localparam [1:0] KIND_SWITCH = 2'd1;  // one more LSB the way the decision asks
  localparam [1:0] KIND_PICK   = 2'd2;  // second half, picks one of the two codes

  localparam [5:0] CODE_MAX = 6'd63;

  localparam integer WAKE_PERIODS = 80;   // 3.2 us at 25 MHz, twice the longest wake
  localparam [6:0]   WAKE_LAST    = WAKE_PERIODS - 1;

  function automatic [5:0] first_step(input [2:0] phase, input first);
    case (phase)
      PHASE_POWER: first_step = 6'd16;
      PHASE_RATIO: first_step = first ? 6'd8 : 6'd4;
      PHASE_TRIM:  first_step = 6'd4;
      default:     first_step = 6'd32;
    endcase
  endfunction

  function automatic [5:0] smaller(input [5:0] first, input [5:0] second);
    smaller = (first < second) ? first : second;
  endfunction

  // One step down or up, cut at the code limit
  function automatic [5:0] stepped(input [5:0] code, input [5:0] step, input down);
    stepped = down ? code - smaller(step, code) : code + smaller(step, CODE_MAX - code);
  endfunction

  // RESET RELEASE
  reg reset_meta;
  reg released;

  always @(posedge CLK or negedge RST_N)
    if (!RST_N)
      {reset_meta, released} <= 2'b00;
    else
      {reset_meta, released} <= {1'b1, reset_meta};

  // WAKE-UP
  // A reset released with SLEEP low leaves the driver ready, because the host holds RST_N low
  // until the biases are up. After any SLEEP that lasts past the release, READY waits for
  // WAKE_PERIODS rising CLK edges from SLEEP's asynchronous release. Only bit 0 of the count can
  // rise at the first edge, so a metastable release costs at most one more edge and never makes
  // READY early.
  reg       reset_awake;  // no SLEEP since the reset release
  reg [6:0] wake_count;

  always @(posedge RST_N or posedge SLEEP)
    if (SLEEP)
      reset_awake <= 1'b0;
    else
      reset_awake <= 1'b1;

  always @(posedge CLK or posedge SLEEP)
    if (SLEEP)
      wake_count <= 7'd0;
    else if (wake_count != WAKE_LAST)
      wake_count <= wake_count + 7'd1;

  wire ready_clear_n = RST_N & ~SLEEP;

  always @(posedge CLK or negedge ready_clear_n)
    if (!ready_clear_n)
      READY <= 1'b0;
    else
      READY <= reset_meta & (reset_awake | wake_count == WAKE_LAST);

  // CAL EDGE
  // Only a CAL rising edge seen while READY is high arms the window, so CAL held high through
  // standby or raised during the wake count starts nothing until it falls and rises again.
  reg cal_armed;

  always @(posedge CAL or negedge READY)
    if (!READY)
      cal_armed <= 1'b0;
    else
      cal_armed <= 1'b1;

  // Search state is cleared while CAL is low, so a window that lost its clock
  // before CAL fell still leaves the sequencer ready for the next one. SLEEP
  // clears it through READY, which aborts a window at once.
  wire search_clear_n = CAL & READY & cal_armed;

  // WINDOW
  reg cal_meta;
  reg window;

  always @(posedge CLK or negedge search_clear_n)
    if (!search_clear_n)
      {cal_meta, window} <= 2'b00;
    else
      {cal_meta, window} <= {1'b1, cal_meta};

  assign CALSEL = CAL & window;

  wire starting = cal_meta & ~window;

  // DECISION COUNTER
  // A pass that commits without a lock runs straight into the next one, whose first period is
  // measured 40 ns after the commit like any other. The level phases end at their 1 LSB step,
  // the others with a nearer-code choice.
  reg       started;
  reg       finished;
  reg       first_pass;
  reg [1:0] beat;             // 0 and 1 measured, 2 compared
  reg [2:0] phase;
  reg [1:0] kind;
  reg [5:0] step;
  reg       comparing;
  reg       outside_measure;  // rising-edge half of INTRST

  reg [2:0] next_phase;

  always_comb
    case (phase)
      PHASE_LOW:   next_phase = PHASE_HIGH;
      PHASE_HIGH:  next_phase = PHASE_RATIO;
      PHASE_POWER: next_phase = PHASE_RATIO;
      PHASE_RATIO: next_phase = PHASE_TRIM;
      default:     next_phase = PHASE_LOW;
    endcase

  wire level_phase = (phase == PHASE_LOW) || (phase == PHASE_HIGH);
  wire last_step   = (kind == KIND_STEP) && (step == 6'd1);
  wire phase_done  = level_phase ? last_step : (kind == KIND_PICK);
  wire pass_ending = (beat == 2'd2) && (phase == PHASE_TRIM) && (kind == KIND_PICK);

  // A commit with LOCKED ends the search at the edge after it, where TXCAL must go on toggling.
  wire [2:0] following = phase_done ? next_phase : phase;       // phase of the next decision
  wire [2:0] upcoming  = (beat == 2'd2) ? following : phase;    // phase of the coming CLK period
  wire       searching = started && !finished && !(pass_ending && LOCKED);

  always @(posedge CLK or negedge search_clear_n)
    if (!search_clear_n) begin
      TXCAL           <= 1'b0;
      started         <= 1'b0;
      finished        <= 1'b0;
      first_pass      <= 1'b1;
      beat            <= 2'd0;
      phase           <= PHASE_POWER;
      kind            <= KIND_STEP;
      step            <= first_step(PHASE_POWER, 1'b1);
      comparing       <= 1'b0;
      outside_measure <= 1'b1;
      HOLD            <= 1'b0;
    end else begin
      if (window)
        TXCAL <= (searching && upcoming == PHASE_LOW)  ? 1'b0 :
                 (searching && upcoming == PHASE_HIGH) ? 1'b1 : ~TXCAL;

      if (!started) begin
        started         <= window;
        outside_measure <= ~window;
      end else if (!finished) begin
        comparing       <= (beat == 2'd1);
        outside_measure <= (beat == 2'd1) || (pass_ending && LOCKED);
        HOLD            <= (beat == 2'd1) && (kind == KIND_SWITCH);

        if (beat == 2'd2) begin
          beat <= 2'd0;
          if (phase_done) begin
            phase <= next_phase;
            kind  <= KIND_STEP;
            step  <= first_step(next_phase, first_pass);
          end else if (last_step) begin
            kind <= KIND_SWITCH;
          end else if (kind == KIND_SWITCH) begin
            kind <= KIND_PICK;
          end else begin
            step <= step >> 1;
          end
          if (pass_ending) begin
            finished   <= LOCKED;
            first_pass <= 1'b0;
          end
        end else begin
          beat <= beat + 2'd1;
        end
      end
    end

  // MOVES
  wire high = CMP;

  reg  [5:0] bias_working, mod_working;
  reg  [5:0] bias_previous, mod_previous;
  reg  [5:0] bias_committed, mod_committed;

  reg  [5:0] bias_moved, mod_moved;
  reg  [5:0] amount;

  always_comb begin
    bias_moved = bias_working;
    mod_moved  = mod_working;
    amount     = 6'd0;

    if (phase == PHASE_RATIO) begin
      if (high) begin
        amount     = smaller(step, smaller(mod_working, (CODE_MAX - bias_working) >> 1));
        mod_moved  = mod_working - amount;
        bias_moved = bias_working + (amount << 1);
      end else begin
        amount     = smaller(step, smaller(CODE_MAX - mod_working, bias_working >> 1));
        mod_moved  = mod_working + amount;
        bias_moved = bias_working - (amount << 1);
      end
    end else if (phase == PHASE_HIGH) begin
      mod_moved = stepped(mod_working, step, high);
    end else begin
      bias_moved = stepped(bias_working, step, high);
    end
  end

  // NEARER-CODE CHOICE
  // The last step leaves the code within one LSB (one trade) of the target, so the switch moves
  // one more the way its own decision asks and the two codes compared lie either side of the
  // target. Going back to the code before the last step could leave both on one side.
  wire previous_darker = (phase == PHASE_RATIO) ? (mod_previous < mod_working)
                                                : (bias_previous < bias_working);
  wire pick_previous   = (high == previous_darker);

  wire [5:0] bias_picked = pick_previous ? bias_previous : bias_working;
  wire [5:0] mod_picked  = pick_previous ? mod_previous  : mod_working;

  // A phase ends at a limit when the switch could not move and the code it
  // keeps cannot move one more LSB (or one more trade) the way both periods
  // asked. Where the switch did move, the target lies between the two codes.
  // Cuts of the larger steps on the way are normal in the search and are not
  // flagged.
  wire switch_blocked = (bias_previous == bias_working) && (mod_previous == mod_working);
  wire ended_at_limit = switch_blocked && (
      (phase == PHASE_RATIO) ? (high ? (mod_picked == 6'd0 || bias_picked > CODE_MAX - 6'd2)
                                     : (mod_picked == CODE_MAX || bias_picked < 6'd2))
                             : (high ? (bias_picked == 6'd0) : (bias_picked == CODE_MAX)));

  // CODE REGISTERS
  // Codes load on the falling edge that reads CMP and have 40 ns to settle
  // before the next integration starts.
  always @(negedge CLK)
    if (!released) begin
      bias_working   <= BIAS_INIT;
      mod_working    <= MOD_INIT;
      bias_committed <= BIAS_INIT;
      mod_committed  <= MOD_INIT;
    end else if (starting) begin
      bias_working <= bias_committed;
      mod_working  <= mod_committed;
    end else if (comparing) begin
      case (kind)
        KIND_STEP: begin
          bias_previous <= bias_working;
          mod_previous  <= mod_working;
          bias_working  <= bias_moved;
          mod_working   <= mod_moved;
        end
        KIND_SWITCH: begin
          bias_previous <= bias_working;
          mod_previous  <= mod_working;
          bias_working  <= bias_moved;
          mod_working   <= mod_moved;
        end
        default: begin
          bias_working <= bias_picked;
          mod_working  <= mod_picked;
          if (phase == PHASE_TRIM) begin
            bias_committed <= bias_picked;
            mod_committed  <= mod_picked;
          end
        end
      endcase
    end

  // FALLING-EDGE CONTROLS
  reg reset_after_fall;  // falling-edge half of INTRST

  always @(negedge CLK or negedge search_clear_n)
    if (!search_clear_n) begin
      reset_after_fall <= 1'b1;
      ERMODE           <= 1'b0;
    end else begin
      reset_after_fall <= outside_measure & ~HOLD;
      if (comparing)
        ERMODE <= (following == PHASE_RATIO);
    end

  // INTRST is the AND of a rising-edge and a falling-edge flop. Only one of
  // them changes at any edge, which keeps the output free of glitches.
  assign INTRST = outside_measure & reset_after_fall;

  // LOCK EVIDENCE
  // The ratio and trim phases of a pass are on target when each saw decisions of both signs and
  // its switch could move. The power phase is left out, because the trim takes up its residual,
  // and a power search cut at a code limit is normal far from the lock point.
  reg ratio_high, ratio_low, trim_high, trim_low;
  reg ratio_blocked, ratio_limit;

  wire committing = comparing && kind == KIND_PICK && phase == PHASE_TRIM;

  always @(negedge CLK or negedge search_clear_n)
    if (!search_clear_n)
      {ratio_high, ratio_low, trim_high, trim_low, ratio_blocked, ratio_limit} <= 6'd0;
    else if (committing)
      {ratio_high, ratio_low, trim_high, trim_low, ratio_blocked, ratio_limit} <= 6'd0;
    else if (comparing)
      case (phase)
        PHASE_RATIO: begin
          ratio_high <= ratio_high | high;
          ratio_low  <= ratio_low | ~high;
          if (kind == KIND_PICK) begin
            ratio_blocked <= switch_blocked;
            ratio_limit   <= ended_at_limit;
          end
        end
        PHASE_TRIM: begin
          trim_high <= trim_high | high;
          trim_low  <= trim_low | ~high;
        end
        default: ;
      endcase

  wire trim_on_target  = (trim_high | high) & (trim_low | ~high) & ~switch_blocked;
  wire ratio_on_target = ratio_high & ratio_low & ~ratio_blocked;

  // STATUS
  // Only the commit of a pass writes the status, so a pass cut short keeps that of the last
  // completed one. AT_LIMIT says that the ratio or trim phase of that pass ended with a code held
  // at a limit, so the target lies beyond a DAC.
  always @(negedge CLK or negedge released)
    if (!released) begin
      LOCKED   <= 1'b0;
      AT_LIMIT <= 1'b0;
    end else if (committing) begin
      LOCKED   <= ratio_on_target & trim_on_target;
      AT_LIMIT <= ratio_limit | ended_at_limit;
    end

  // OUTPUTS
  // The init pins drive the codes directly while reset is held, because the
  // code registers only load them on a clock edge.
  assign BIAS_CODE = !released ? BIAS_INIT : window ? bias_working : bias_committed;
  assign MOD_CODE  = !released ? MOD_INIT  : window ? mod_working  : mod_committed;

endmodule
