// Test-mode output
`timescale 1ns / 1ps
module midrac_testmux (
    input  logic       CLK,         // converter clock
    input  logic       RST_S_N,     // synchronised reset from midrac_seq
    input  logic       TMODE,       // test mode from midrac_seq, moves on falling CLK edges
    input  logic       H,           // comparator at +Vref/4
    input  logic       L,           // comparator at -Vref/4
    input  logic [5:0] CODE,        // corrected code from midrac_corr
    input  logic       CODE_VALID,  // its DVALID pulse
    output logic [5:0] DOUT,
    output logic       DVALID
);

  logic p3_q;                       // the phase 1 now running is a test-mode P3
  logic sel_q;                      // DOUT carries the pair of a test-mode P3
  logic h1_q, l1_q;

  // capture the pair as the corrector does, on the rising edge that ends phase 2
  always_ff @(posedge CLK or negedge RST_S_N) begin
    if (!RST_S_N) begin
      p3_q  <= 1'b0;
      sel_q <= 1'b0;
      h1_q  <= 1'b0;
      l1_q  <= 1'b0;
    end else begin
      p3_q  <= TMODE;
      sel_q <= p3_q;
      h1_q  <= H;
      l1_q  <= L;
    end
  end

  // select the test pair; the corrector's DVALID is low throughout test mode
  assign DOUT   = sel_q ? {4'b0000, h1_q, l1_q} : CODE;
  assign DVALID = sel_q | CODE_VALID;

endmodule
