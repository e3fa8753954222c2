// Drives the stage model with one held input a cycle and writes its decisions and residue.
`timescale 1ns / 1ps

module stage_tb #(
  parameter real VREF = 0.6,
  parameter real GAIN = 2.0,
  parameter real DAC_GAIN = 1.0,
  parameter real OFFSET = 0.0,
  parameter real THRESHOLD_HI = 0.15,
  parameter real THRESHOLD_LO = -0.15,
  parameter real DELAY_NS = 0.0,
  parameter real TAU_NS = 5.0,
  parameter real SAMPLE_NOISE = 0.0,
  parameter real AMP_NOISE = 0.0,
  parameter integer NOISE = 0,
  parameter integer SEED = 1
);

  // STAGE TIMING
  localparam real PERIOD_NS = 200.0;
  localparam real SAMPLE_NS = 97.0;   // phi1 falls
  localparam real AMPLIFY_NS = 99.0;  // phi2 rises
  localparam real READ_NS = 197.8;    // residue read, 0.2 ns before the next stage samples
  localparam real END_NS = 198.5;     // phi2 falls

  real vin = 0.0;
  real vout;
  logic phi1 = 1'b0;
  logic phi2 = 1'b0;
  logic dhi, dlo;

  stage_model #(
    .VREF(VREF), .GAIN(GAIN), .DAC_GAIN(DAC_GAIN), .OFFSET(OFFSET),
    .THRESHOLD_HI(THRESHOLD_HI), .THRESHOLD_LO(THRESHOLD_LO), .DELAY_NS(DELAY_NS),
    .TAU_NS(TAU_NS), .SAMPLE_NOISE(SAMPLE_NOISE), .AMP_NOISE(AMP_NOISE), .NOISE(NOISE), .SEED(SEED)
  ) stage (
    .vin(vin), .phi1(phi1), .phi2(phi2), .test_hold(1'b0), .force_en(1'b0), .force_hi(1'b0),
    .force_lo(1'b0), .pd(1'b0), .dhi(dhi), .dlo(dlo), .vout(vout)
  );

  integer inputs, outputs, status;
  string input_name, output_name;

  initial begin
    if (!$value$plusargs("inputs=%s", input_name) || !$value$plusargs("outputs=%s", output_name)) begin
      $display("stage_tb: +inputs=FILE and +outputs=FILE are needed");
      $fatal(1);
    end
    inputs = $fopen(input_name, "r");
    outputs = $fopen(output_name, "w");
    if (inputs == 0 || outputs == 0) begin
      $display("stage_tb: cannot open %s or %s", input_name, output_name);
      $fatal(1);
    end

    // one cycle a line: the input for the sampling edge, then vin dhi dlo residue
    while ($fscanf(inputs, "%f", vin) == 1) begin
      phi1 = 1'b1;
      #(SAMPLE_NS) phi1 = 1'b0;
      #(AMPLIFY_NS - SAMPLE_NS) phi2 = 1'b1;
      #(READ_NS - AMPLIFY_NS) $fdisplay(outputs, "%.9e %0d %0d %.9e", vin, dhi, dlo, vout);
      #(END_NS - READ_NS) phi2 = 1'b0;
      #(PERIOD_NS - END_NS);
    end
    if (!$feof(inputs)) begin
      $display("stage_tb: %s holds a line that is not a number", input_name);
      $fatal(1);
    end
    $fclose(outputs);
    $finish;
  end

endmodule
