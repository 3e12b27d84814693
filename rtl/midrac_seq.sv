// Cycle sequencer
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

  // Count the five cycles on the falling CLK edge, the one that starts a phase 2. FIRST is
  // registered, so it cannot glitch at the clock generator, which latches it while P2 is high.
  always_ff @(negedge CLK or negedge RST_S_N) begin
    if (!RST_S_N) begin
      // hold FIRST high in reset: every phase 1 is a P3 and the op-amp stays reset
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
