// Midrac analog part, real-number model
`timescale 1ns / 1ps
module midrac_model #(
    parameter real GS        = 2.0,    // signal gain
    parameter real GD        = 1.0,    // DAC gain
    parameter real VO        = 0.0,    // residue offset, V
    parameter real VREF      = 0.8,    // differential reference, V
    parameter real TH_H      = 0.2,    // comparator thresholds, V
    parameter real TH_L      = -0.2,
    parameter real SR        = 1.0e6,  // slew rate, V/ns
    parameter real TAU       = 1.0e-6, // settling time constant, ns
    parameter real NOISE     = 0.0,    // input-referred noise, V rms
    parameter int  SEED      = 1,
    parameter real T_STROBE  = 0.5,    // P1C falls, after CLK falls, ns
    parameter real T_DECIDE  = 2.0,    // H and L valid, after the strobe, ns
    parameter real T_SAMPLE  = 4.5,    // P1E falls, after CLK falls, ns
    parameter real T_P2_RISE = 5.5,    // P2 rises, after CLK falls, ns
    parameter real T_P2_FALL = 4.5,    // P2 falls, after CLK rises, ns
    parameter real T_READ    = 0.5     // residue taken this long before P2 falls, ns
) (
    input  logic CLK,
    input  logic FIRST,
    input  real  VIN,                  // differential input, V
    output logic H,                    // comparator at TH_H
    output logic L,                    // comparator at TH_L
    output real  VRES                  // op-amp output, the held residue, V
);

  logic   p2;
  logic   first_l;
  logic   h_next, l_next;
  real    sample;
  real    start;
  real    target;
  realtime p2_start;
  integer seed;

  // Settle a phase 2: slewing, then exponential
  function automatic real settle(input real from, input real to, input real time_ns);
    real step, linear, slewing;
    step = to - from;
    linear = SR * TAU;
    if (step <= linear && step >= -linear)
      return to - step * $exp(-time_ns / TAU);
    slewing = ((step > 0 ? step : -step) - linear) / SR;
    if (time_ns <= slewing)
      return from + (step > 0 ? SR : -SR) * time_ns;
    return to - (step > 0 ? linear : -linear) * $exp(-(time_ns - slewing) / TAU);
  endfunction

  // Start in phase 2 with the latch transparent, as at the operating point
  initial begin
    p2      = 1'b1;
    first_l = 1'b1;
    H       = 1'bx;
    L       = 1'bx;
    VRES    = 0.0;
    sample  = 0.0;
    start   = 0.0;
    target  = 0.0;
    seed    = SEED;
  end

  // Derive phase 2 from the clock generator's delays
  always @(negedge CLK) p2 <= #(T_P2_RISE) 1'b1;
  always @(posedge CLK) p2 <= #(T_P2_FALL) 1'b0;

  // Latch FIRST while phase 2 is high (FIRST_L)
  always @(p2 or FIRST) if (p2) first_l = FIRST;

  // Strobe the comparators at P1C's fall on this phase 1's sample
  always @(negedge CLK) begin
    #(T_STROBE);
    h_next = (first_l ? VIN : VRES) > TH_H;
    l_next = (first_l ? VIN : VRES) > TH_L;
    #(T_DECIDE);
    H = h_next;
    L = l_next;
  end

  // Sample at P1E's fall, adding the input-referred noise
  always @(negedge CLK) begin
    #(T_SAMPLE);
    sample = (first_l ? VIN : VRES) + NOISE * $dist_normal(seed, 0, 1000000) / 1.0e6;
  end

  // Start phase 2 from zero after P3, which resets the op-amp, else from the held residue
  always @(posedge p2) begin
    p2_start = $realtime;
    start    = first_l ? 0.0 : VRES;
    target   = GS * sample - GD * (int'(h_next) + int'(l_next) - 1) * VREF + VO;
  end

  // Hold the residue reached at the end of phase 2
  always @(negedge p2) VRES = settle(start, target, $realtime - p2_start - T_READ);

endmodule
