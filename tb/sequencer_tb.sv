`timescale 1ns / 1ps

module sequencer_tb;

  localparam real PERIOD = 200.0;
  localparam real VREF = 0.6;
  localparam real RESIDUE_TOLERANCE = 1.0e-6;
  localparam real READ_DELAY = 99.2;     // after phi2 rises, 0.2 ns past the model's last update
  localparam real DECISION_DELAY = 3.0;  // decisions settle this long after phi2 rises
  localparam integer CASES = 10;
  localparam integer TIMEOUT_CYCLES = 10;

  logic phi1 = 1'b0;
  logic phi2 = 1'b0;
  logic reset_n;
  logic test_mode;
  real  vin = 0.0;

  logic model_dhi, model_dlo;
  logic dhi, dlo;
  logic decisions_valid = 1'b0;
  real  vout;

  logic       test_hold, force_en, force_hi, force_lo, done;
  logic [5:0] result;

  integer failures = 0;
  integer steps_seen = 0;
  integer hold_rises = 0;
  realtime mode_rise_time, hold_rise_time, hold_fall_time, done_time;
  real  next_level = 0.0;

  // CLOCKS
  always begin
    phi1 = 1'b1;
    #97.0 phi1 = 1'b0;
    #2.0 phi2 = 1'b1;
    #99.5 phi2 = 1'b0;
    #1.5;
  end

  // DEVICES
  stage_model model (
    .vin(vin), .phi1(phi1), .phi2(phi2),
    .test_hold(test_hold), .force_en(force_en), .force_hi(force_hi), .force_lo(force_lo),
    .pd(1'b0), .dhi(model_dhi), .dlo(model_dlo), .vout(vout)
  );

  stage_sequencer dut (
    .phi1(phi1), .reset_n(reset_n), .test_mode(test_mode), .dhi(dhi), .dlo(dlo),
    .test_hold(test_hold), .force_en(force_en), .force_hi(force_hi), .force_lo(force_lo),
    .result(result), .done(done)
  );

  // The comparators settle after each latch event, so the sequencer sees X in that window.
  always @(posedge phi2) begin
    decisions_valid = 1'b0;
    #(DECISION_DELAY) decisions_valid = 1'b1;
  end

  assign dhi = decisions_valid ? model_dhi : 1'bx;
  assign dlo = decisions_valid ? model_dlo : 1'bx;

  // REPORTING
  // Details go to stderr, which keeps stdout for the figure alone.
  task automatic fail(input string message);
    failures++;
    $fdisplay(32'h8000_0002, "FAIL at %t: %s", $realtime, message);
  endtask

  function automatic logic [1:0] expected_decisions(input real level);
    return {level > 0.15, level > -0.15};
  endfunction

  function automatic int forced_code();
    return int'(force_hi) + int'(force_lo) - 1;
  endfunction

  // Steps force -1, 0 and +1 in turn
  function automatic int step_code(input int index);
    return index - 1;
  endfunction

  // Every code region, both ends of the range and 5 mV on either side of both thresholds.
  // Neighbours differ in their decisions, so a capture outside the sequence shows.
  function automatic real case_input(input int number);
    case (number)
      0: return 0.40;
      1: return -0.40;
      2: return 0.00;
      3: return 0.155;
      4: return 0.145;
      5: return -0.155;
      6: return -0.145;
      7: return 0.55;
      8: return -0.55;
      default: return 0.30;
    endcase
  endfunction

  // STEP MONITOR
  always @(posedge phi2) begin : step_monitor
    integer index;
    real expected;
    if (test_hold) begin
      index = steps_seen;
      steps_seen++;
      if (index > 2)
        fail($sformatf("step %0d is held, only three are expected", index));
      else begin
        if (!force_en)
          fail($sformatf("force_en low in step %0d", index));
        if (forced_code() != step_code(index))
          fail($sformatf("step %0d forces code %0d, expected %0d", index, forced_code(),
                         step_code(index)));
        #(READ_DELAY);
        expected = 2.0 * vin - step_code(index) * VREF;
        if (vout - expected > RESIDUE_TOLERANCE || expected - vout > RESIDUE_TOLERANCE)
          fail($sformatf("step %0d residue %.7f V, expected %.7f V", index, vout, expected));
      end
    end else if (force_en || force_hi || force_lo)
      fail("forced pins set while the opamp is not held");
  end

  always @(posedge test_mode) mode_rise_time = $realtime;

  always @(posedge test_hold) begin
    hold_rises++;
    hold_rise_time = $realtime;
  end

  always @(negedge test_hold) hold_fall_time = $realtime;

  always @(posedge done) done_time = $realtime;

  // The input is switched to the case's level at the edge that starts the sequence
  always @(posedge test_hold) vin = next_level;

  // CASES
  task automatic run_case(input integer number, input real level, input real offset);
    steps_seen = 0;
    hold_rises = 0;

    // Request at an arbitrary point of the cycle
    next_level = level;
    @(posedge phi1);
    #(offset) test_mode = 1'b1;

    for (int cycle = 0; cycle < TIMEOUT_CYCLES && !done; cycle++)
      @(posedge phi1) #1.0;

    if (done)
      check_sequence(number, level);
    else begin
      fail($sformatf("case %0d never raised done", number));
      test_mode = 1'b0;
      repeat (4) @(posedge phi1);
    end
  endtask

  task automatic check_sequence(input integer number, input real level);
    logic [5:0] expected;
    logic [5:0] captured;

    expected = {3{expected_decisions(level)}};

    // The start edge is the third phi1 edge after the pin rises.
    if (hold_rise_time - mode_rise_time <= 2 * PERIOD || hold_rise_time - mode_rise_time > 3 * PERIOD)
      fail($sformatf("case %0d started %.1f ns after test_mode rose", number,
                     hold_rise_time - mode_rise_time));
    if (test_hold || hold_fall_time != done_time)
      fail($sformatf("case %0d: test_hold did not fall with done", number));
    if (hold_fall_time - hold_rise_time != 3 * PERIOD)
      fail($sformatf("case %0d: test_hold high for %.1f ns", number, hold_fall_time - hold_rise_time));
    if (steps_seen != 3)
      fail($sformatf("case %0d held %0d steps", number, steps_seen));
    if (result !== expected)
      fail($sformatf("case %0d at %.3f V: register %b, expected %b", number, level, result, expected));
    captured = result;

    // No second sequence while test_mode stays high
    repeat (6) @(posedge phi1);
    #1.0;
    if (hold_rises != 1)
      fail($sformatf("case %0d restarted with test_mode held high", number));
    if (!done || result !== captured)
      fail($sformatf("case %0d lost done or its register while test_mode stayed high", number));

    // done clears with test_mode, the register holds until the next start
    test_mode = 1'b0;
    repeat (4) @(posedge phi1);
    #1.0;
    if (done)
      fail($sformatf("case %0d: done stayed high after test_mode fell", number));
    if (result !== captured)
      fail($sformatf("case %0d: register changed after test_mode fell", number));
    if (hold_rises != 1 || test_hold)
      fail($sformatf("case %0d: test_hold rose with test_mode low", number));
  endtask

  initial begin
    $timeformat(-9, 1, " ns", 10);
    reset_n = 1'b0;
    test_mode = 1'b0;
    #(3 * PERIOD + 13.0) reset_n = 1'b1;
    repeat (4) @(posedge phi1);
    #1.0;
    if (hold_rises != 0 || test_hold || done)
      fail("test_hold or done rose before the first request");

    for (int number = 0; number < CASES; number++)
      run_case(number, case_input(number), 11.0 + 19.3 * number);

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
