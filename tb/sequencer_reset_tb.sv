`timescale 1ns / 1ps

module sequencer_reset_tb;

  localparam real PERIOD = 200.0;
  localparam integer EPISODES = 4;
  localparam integer ACTIVE_CYCLES = 60;

  logic phi1 = 1'b0;
  logic phi2 = 1'b0;
  logic reset_n = 1'bx;
  logic test_mode = 1'bx;
  logic dhi = 1'bx;
  logic dlo = 1'bx;

  logic       test_hold, force_en, force_hi, force_lo, done;
  logic [5:0] result;
  logic [10:0] outputs;

  integer seed = 20240611;
  integer unknown_outputs = 0;
  integer samples = 0;
  integer sequences = 0;
  bit checking = 1'b0;
  bit driving = 1'b0;

  // CLOCKS
  // The first edge comes one period late, so the first reset meets flops that no edge has set.
  initial begin
    #(PERIOD);
    forever begin
      phi1 = 1'b1;
      #97.0 phi1 = 1'b0;
      #2.0 phi2 = 1'b1;
      #99.5 phi2 = 1'b0;
      #1.5;
    end
  end

  stage_sequencer dut (
    .phi1(phi1), .reset_n(reset_n), .test_mode(test_mode), .dhi(dhi), .dlo(dlo),
    .test_hold(test_hold), .force_en(force_en), .force_hi(force_hi), .force_lo(force_lo),
    .result(result), .done(done)
  );

  assign outputs = {test_hold, force_en, force_hi, force_lo, result, done};

  // OUTPUT CHECK
  // Every output bit is one sample, taken 1 ns after each clock edge and at every output change.
  task automatic check_outputs(input string where);
    samples++;
    for (int bit_index = 0; bit_index < $bits(outputs); bit_index++)
      if ($isunknown(outputs[bit_index])) begin
        unknown_outputs++;
        $fdisplay(32'h8000_0002, "UNKNOWN at %t: output bit %0d, %s", $realtime, bit_index, where);
      end
  endtask

  always @(posedge phi1 or negedge phi1)
    if (checking) begin
      #1.0;
      check_outputs("after a clock edge");
    end

  always @(outputs)
    if (checking)
      check_outputs("on a change");

  always @(posedge test_hold) sequences++;

  // INPUTS
  // Decisions change 3 ns after phi2 rises, as the comparators' do, and test_mode is held for a
  // random number of cycles and changes anywhere in the cycle.
  always @(posedge phi2)
    if (driving) begin
      #3.0;
      dhi = $random(seed);
      dlo = $random(seed);
    end

  initial begin : tester
    integer hold_cycles;
    forever begin
      wait (driving);
      hold_cycles = 1 + {$random(seed)} % 8;
      repeat (hold_cycles) @(posedge phi1);
      #({$random(seed)} % 199 + 0.5);
      if (driving)
        test_mode = $random(seed);
    end
  end

  // EPISODES
  // The first starts from unknown inputs and the later ones reset a busy sequencer. Inputs go
  // unknown again during each reset, as a tester may leave them.
  initial begin
    $timeformat(-9, 1, " ns", 10);

    for (int episode = 0; episode < EPISODES; episode++) begin
      #({$random(seed)} % 150 + 0.5);
      driving = 1'b0;
      reset_n = 1'b0;
      test_mode = 1'bx;
      dhi = 1'bx;
      dlo = 1'bx;
      #0.5;
      checking = 1'b1;
      check_outputs("0.5 ns after reset asserts");

      repeat (2) @(posedge phi1);
      #({$random(seed)} % 199 + 0.5);
      test_mode = $random(seed);
      dhi = $random(seed);
      dlo = $random(seed);
      driving = 1'b1;
      reset_n = 1'b1;
      repeat (ACTIVE_CYCLES) @(posedge phi1);
    end

    #1.0;
    // A run that never started a sequence has not exercised the capture
    if (samples == 0 || sequences == 0)
      $fatal(1, "%0d output samples and %0d sequences, the bench exercised nothing", samples,
             sequences);
    $fdisplay(32'h8000_0002, "%0d output samples over %0d sequences", samples, sequences);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
