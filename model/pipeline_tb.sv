// The stage model with an ideal 9-bit backend, as a 10-bit pipeline writing one code per line.
`timescale 1ns / 1ps

module pipeline_tb;

  // STAGE PARAMETERS
  parameter real VREF = 0.6;
  parameter real GAIN = 2.0;
  parameter real DAC_GAIN = 1.0;
  parameter real OFFSET = 0.0;
  parameter real THRESHOLD_HI = 0.15;
  parameter real THRESHOLD_LO = -0.15;
  parameter real DELAY_NS = 0.0;
  parameter real TAU_NS = 5.0;
  parameter real SAMPLE_NOISE = 0.0;
  parameter real AMP_NOISE = 0.0;
  parameter integer NOISE = 1;
  parameter integer SEED = 1;

  // RECORD
  parameter integer POINTS = 4096;
  parameter integer CYCLES = 2039;       // input cycles in the record, odd and coprime with POINTS
  parameter real AMPLITUDE = 0.58;       // differential peak
  parameter integer RAMP = 0;            // 1 replaces the sine by a slow ramp
  parameter real RAMP_PEAK = 0.605;
  parameter CODE_FILE = "codes.txt";

  // CLOCK
  localparam real PERIOD_NS = 200.0;
  localparam real PHI1_FALL_NS = 97.0;
  localparam real PHI2_RISE_NS = 99.0;
  localparam real READ_NS = 197.8;       // 0.1 ns before the next stage's sampling edge starts
  localparam real PHI2_FALL_NS = 198.5;
  localparam real PI = 3.14159265358979323846;

  localparam integer BACKEND_CODES = 512;

  real vin = 0.0;
  real vout;
  logic phi1 = 1'b0;
  logic phi2 = 1'b0;
  logic dhi;
  logic dlo;

  integer file;
  integer code;
  longint index;

  stage_model #(
    .VREF(VREF), .GAIN(GAIN), .DAC_GAIN(DAC_GAIN), .OFFSET(OFFSET),
    .THRESHOLD_HI(THRESHOLD_HI), .THRESHOLD_LO(THRESHOLD_LO),
    .DELAY_NS(DELAY_NS), .TAU_NS(TAU_NS),
    .SAMPLE_NOISE(SAMPLE_NOISE), .AMP_NOISE(AMP_NOISE), .NOISE(NOISE), .SEED(SEED)
  ) stage (
    .vin(vin), .phi1(phi1), .phi2(phi2),
    .test_hold(1'b0), .force_en(1'b0), .force_hi(1'b0), .force_lo(1'b0), .pd(1'b0),
    .dhi(dhi), .dlo(dlo), .vout(vout)
  );

  // Input at the sampling instant of a cycle. The sine is taken at the exact moment of phi1
  // falling, and its whole cycles are removed in integers to keep the phase precise in long records.
  function automatic real stimulus(input longint sample);
    real phase;
    if (RAMP != 0)
      stimulus = -RAMP_PEAK + 2.0 * RAMP_PEAK * (sample + 0.5) / POINTS;
    else begin
      phase = ((CYCLES * sample) % POINTS) * 1.0 / POINTS
            + CYCLES * PHI1_FALL_NS / (POINTS * PERIOD_NS);
      stimulus = AMPLITUDE * $sin(2.0 * PI * phase);
    end
  endfunction

  // Ideal backend over +-VREF, and the 1.5-bit correction: 256 * (D + 1) plus the backend code
  function automatic integer corrected(input logic hi, input logic lo, input real residue);
    real level;
    integer backend;
    integer decision;
    level = (residue + VREF) / (2.0 * VREF) * BACKEND_CODES;
    if (level < 0.0)
      backend = 0;
    else if (level >= BACKEND_CODES - 1)
      backend = BACKEND_CODES - 1;
    else
      backend = $rtoi($floor(level));
    decision = (hi ? 1 : 0) + (lo ? 1 : 0) - 1;
    corrected = 256 * (decision + 1) + backend;
    if (corrected > 1023)
      corrected = 1023;
    if (corrected < 0)
      corrected = 0;
  endfunction

  initial begin
    if (POINTS < 2 || CYCLES < 1 || 2 * CYCLES >= POINTS)
      $fatal(1, "bad record: %0d points, %0d cycles", POINTS, CYCLES);
    file = $fopen(CODE_FILE, "w");
    if (file == 0)
      $fatal(1, "cannot open %s", CODE_FILE);

    // CONVERSIONS
    for (index = 0; index < POINTS; index = index + 1) begin
      phi1 = 1'b1;
      vin = stimulus(index);
      #(PHI1_FALL_NS) phi1 = 1'b0;
      #(PHI2_RISE_NS - PHI1_FALL_NS) phi2 = 1'b1;
      #(READ_NS - PHI2_RISE_NS);
      if (^{dhi, dlo} === 1'bx)
        $fatal(1, "unknown decision in cycle %0d", index);
      code = corrected(dhi, dlo, vout);
      $fdisplay(file, "%0d", code);
      #(PHI2_FALL_NS - READ_NS) phi2 = 1'b0;
      #(PERIOD_NS - PHI2_FALL_NS);
    end

    $fclose(file);
    $finish;
  end

endmodule
