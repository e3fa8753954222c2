// Real-number model of the 1.5-bit MDAC stage, differential volts around vcm.
`timescale 1ns / 1ps

module stage_model #(
  parameter real VREF = 0.6,          // differential reference
  parameter real GAIN = 2.0,          // residue per volt of sampled input, (Cs + Cf) / Cf less loop gain
  parameter real DAC_GAIN = 1.0,      // residue per volt of D * VREF, Cs / Cf less loop gain
  parameter real OFFSET = 0.0,        // output offset of the settled residue
  parameter real THRESHOLD_HI = 0.15, // input at which dhi turns 1
  parameter real THRESHOLD_LO = -0.15,// input at which dlo turns 1
  parameter real DELAY_NS = 0.0,      // wake and slewing, as a dead time after phi2 rises
  parameter real TAU_NS = 5.0,        // closed-loop time constant of the amplify phase
  parameter real SAMPLE_NOISE = 0.0,  // rms, input-referred, taken at each sampling edge
  parameter real AMP_NOISE = 0.0,     // rms, at the output, taken once an amplify phase
  parameter integer NOISE = 0,        // 1 adds both noises
  parameter integer SEED = 1,
  parameter real STEP_NS = 0.5        // update interval of vout during the amplify phase
) (
  input  real  vin,
  input  logic phi1,                  // sampling phase, sampled at its falling edge
  input  logic phi2,                  // amplify phase
  input  logic test_hold,
  input  logic force_en,
  input  logic force_hi,
  input  logic force_lo,
  input  logic pd,
  output logic dhi,
  output logic dlo,
  output real  vout
);

  integer seed = SEED;
  real sampled = 0.0;
  real settled = 0.0;
  real start = 0.0;
  real phase_start = 0.0;
  real dead_ns = 0.0;
  integer code;

  // unit normal deviate from the model's own seed
  function real gaussian();
    gaussian = $dist_normal(seed, 0, 1000000) / 1.0e6;
  endfunction

  // Settling as a dead time, then one pole: v(t) = settled + (start - settled) * exp(-t' / tau)
  function automatic real settling(input real from, input real to, input real elapsed_ns);
    if (elapsed_ns <= dead_ns)
      settling = from;
    else
      settling = to + (from - to) * $exp(-(elapsed_ns - dead_ns) / TAU_NS);
  endfunction

  // D = dhi + dlo - 1; the illegal forced pair (1, 0) decodes to 0, as in the stage logic
  function automatic integer decode(input logic hi, input logic lo);
    if (hi && lo)
      decode = 1;
    else if (!hi && !lo)
      decode = -1;
    else
      decode = 0;
  endfunction

  initial begin
    dhi = 1'b0;
    dlo = 1'b0;
    vout = 0.0;
  end

  // SAMPLING
  // a real function inside ?: crashes Icarus 13, so the noise terms are added in if statements
  always @(negedge phi1) begin
    sampled = vin;
    if (NOISE)
      sampled = sampled + SAMPLE_NOISE * gaussian();
  end

  // COMPARATORS AND RESIDUE
  always @(posedge phi2) begin
    if (pd) begin
      dhi = 1'b0;
      dlo = 1'b0;
    end else begin
      dhi = sampled > THRESHOLD_HI;
      dlo = sampled > THRESHOLD_LO;
    end
    code = force_en ? decode(force_hi, force_lo) : decode(dhi, dlo);
    settled = GAIN * sampled - DAC_GAIN * code * VREF + OFFSET;
    if (NOISE)
      settled = settled + AMP_NOISE * gaussian();
    start = vout;
    phase_start = $realtime;
    dead_ns = test_hold ? 0.0 : DELAY_NS;
  end

  always begin
    #(STEP_NS);
    if (pd)
      vout = 0.0;
    else if (phi2)
      vout = settling(start, settled, $realtime - phase_start);
  end

  // OUTPUT RESET
  // test_hold keeps the opamp on and the outputs unreset, so its amplify phase has no dead time
  always @(posedge phi1)
    if (!test_hold)
      vout = 0.0;

endmodule
