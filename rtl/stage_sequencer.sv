// Production-test sequencer that forces the stage through its three codes.
`timescale 1ns / 1ps

module stage_sequencer (
  input  logic       phi1,          // stage clock, every flop takes its rising edge
  input  logic       reset_n,
  input  logic       test_mode,     // tester pin, asynchronous
  input  logic       dhi,
  input  logic       dlo,
  output logic       test_hold,
  output logic       force_en,
  output logic       force_hi,
  output logic       force_lo,
  output logic [5:0] result,        // {dhi, dlo} of the steps +1, 0 and -1, from the top
  output logic       done
);

  typedef enum logic [1:0] {
    IDLE,
    STEP_LOW,                         // D = -1
    STEP_MID,                         // D = 0
    STEP_HIGH                         // D = +1
  } step_type;

  logic [1:0] reset_sync;
  logic       local_reset_n;
  logic [1:0] mode_sync;
  logic       armed;
  logic       start;
  step_type   step;
  step_type   next_step;

  // RESET SYNCHRONISER
  // Reset asserts at once and releases on phi1, so no flop leaves reset close to its clock edge.
  always_ff @(posedge phi1 or negedge reset_n)
    if (!reset_n)
      reset_sync <= 2'b00;
    else
      reset_sync <= {reset_sync[0], 1'b1};

  assign local_reset_n = reset_sync[1];

  // TEST MODE SYNCHRONISER
  always_ff @(posedge phi1 or negedge local_reset_n)
    if (!local_reset_n)
      mode_sync <= 2'b00;
    else
      mode_sync <= {mode_sync[0], test_mode};

  // A sequence is armed by test_mode low and spent by its start, so a tester that keeps the pin
  // high gets exactly one sequence. A request that arrives while a sequence runs waits for its end.
  always_ff @(posedge phi1 or negedge local_reset_n)
    if (!local_reset_n)
      armed <= 1'b0;
    else if (!mode_sync[1])
      armed <= 1'b1;
    else if (start)
      armed <= 1'b0;

  assign start = (step == IDLE) && mode_sync[1] && armed;

  // STEP ORDER
  always_comb
    case (step)
      IDLE:      if (start) next_step = STEP_LOW; else next_step = IDLE;
      STEP_LOW:  next_step = STEP_MID;
      STEP_MID:  next_step = STEP_HIGH;
      default:   next_step = IDLE;
    endcase

  // FORCED OUTPUTS
  // Every pin to the stage is a flop of its own, so nothing glitches while the opamp is held.
  always_ff @(posedge phi1 or negedge local_reset_n)
    if (!local_reset_n) begin
      step      <= IDLE;
      test_hold <= 1'b0;
      force_en  <= 1'b0;
      force_hi  <= 1'b0;
      force_lo  <= 1'b0;
    end else begin
      step      <= next_step;
      test_hold <= next_step != IDLE;
      force_en  <= next_step != IDLE;
      force_hi  <= next_step == STEP_HIGH;
      force_lo  <= next_step == STEP_MID || next_step == STEP_HIGH;
    end

  // DECISION CAPTURE
  // The edge that ends a step takes the decisions latched at phi2 of that step.
  always_ff @(posedge phi1 or negedge local_reset_n)
    if (!local_reset_n) begin
      result <= 6'b0;
      done   <= 1'b0;
    end else begin
      case (step)
        IDLE:      if (start) result <= 6'b0;
        STEP_LOW:  result[1:0] <= {dhi, dlo};
        STEP_MID:  result[3:2] <= {dhi, dlo};
        STEP_HIGH: result[5:4] <= {dhi, dlo};
      endcase
      done <= mode_sync[1] && (done || step == STEP_HIGH);
    end

endmodule
