// midrac_seq: cycle sequencer of the Midrac cyclic ADC.
//
// One conversion is five clock cycles. Phase 1 runs while CLK is high, phase 2 while CLK is low;
// every state change happens on the falling CLK edge, the one that starts a phase 2.
// CYC is the cycle whose phase 2 is running (1..5). FIRST is high from the falling edge that
// starts cycle 5's phase 2 to the falling edge that starts cycle 1's phase 2; the clock
// generator re-latches it while its P2 is high (FIRST_L), so the phase 1 that follows is P3
// (cycle 1: input sampling, op-amp reset) and every other phase 1 is P1I.
//
// Reset: RST_N asserts asynchronously and is released through a two-flop synchroniser clocked
// on the falling edge. In reset FIRST = 1 (every phase 1 is a P3, the op-amp stays reset),
// CYC = 5 and RUN = 0. The first falling edge after the synchronised release starts cycle 1's
// phase 2 (the phase 1 before it was a P3), and RUN goes high with it.
// RST_S_N is the synchronised reset, for the corrector.
// Test mode: TEST is synchronised like RST_N. While it is high the counter holds its reset state
// (FIRST = 1, CYC = 5, RUN = 0) and TMODE is high; leaving test mode is a release, with cycle 1's
// phase 2 starting on the third falling edge after TEST falls.
// Release window: RST_N must rise while CLK is high, at least 2 ns after its rising edge and at
// least 5 ns before its falling edge (setup 5 ns, hold 27 ns against the sampling falling edge),
// so that converters sharing CLK and RST_N (I and Q) leave reset on the same edge
// (tb/midrac_pair_tb.sv).
`timescale 1ns / 1ps
module midrac_seq (
    input  logic       CLK,      // converter clock (CLKO of the clock generator)
    input  logic       RST_N,    // active-low reset, asynchronous assert
    input  logic       TEST,     // test mode select, static during a test
    output logic       FIRST,    // to the clock generator's FIRST_L latch
    output logic [2:0] CYC,      // cycle whose phase 2 is running, 1..5
    output logic       RUN,      // 0 until the first cycle 1 after reset or test mode
    output logic       TMODE,    // test mode: FIRST held, so every phase 1 is a P3
    output logic       RST_S_N   // synchronised reset (asynchronous assert, released on a falling edge)
);

  logic [1:0] sync_q;
  logic [1:0] test_q;

  // release synchroniser: two flops on the falling edge, cleared at once by RST_N
  always_ff @(negedge CLK or negedge RST_N) begin
    if (!RST_N) sync_q <= 2'b00;
    else        sync_q <= {sync_q[0], 1'b1};
  end

  assign RST_S_N = sync_q[1];

  // synchronise TEST on the falling edge
  always_ff @(negedge CLK or negedge RST_N) begin
    if (!RST_N) test_q <= 2'b00;
    else        test_q <= {test_q[0], TEST};
  end

  // five-state cycle counter; FIRST is registered (glitch-free at the clock generator)
  always_ff @(negedge CLK or negedge RST_S_N) begin
    if (!RST_S_N) begin
      CYC   <= 3'd5;
      FIRST <= 1'b1;
      RUN   <= 1'b0;
      TMODE <= 1'b0;
    end else if (test_q[1]) begin
      // hold the reset state in test mode, so that leaving it starts a whole conversion
      CYC   <= 3'd5;
      FIRST <= 1'b1;
      RUN   <= 1'b0;
      TMODE <= 1'b1;
    end else begin
      CYC   <= (CYC >= 3'd5 || CYC == 3'd0) ? 3'd1 : CYC + 3'd1;
      FIRST <= (CYC == 3'd4);
      RUN   <= 1'b1;
      TMODE <= 1'b0;
    end
  end

endmodule
