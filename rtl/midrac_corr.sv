// Redundant-sign-digit corrector
`timescale 1ns / 1ps
module midrac_corr (
    input  logic       CLK,      // converter clock
    input  logic       RST_S_N,  // synchronised reset from midrac_seq
    input  logic [2:0] CYC,      // cycle whose phase 2 is ending at this rising edge
    input  logic       RUN,      // a whole conversion has run since reset
    input  logic       H,        // comparator at +Vref/4
    input  logic       L,        // comparator at -Vref/4
    output logic [5:0] DOUT,     // corrected code
    output logic       DVALID    // one clock period high with each new DOUT
);

  logic [3:0] h_q, l_q;          // H_1..H_4 and L_1..L_4 of the running conversion, oldest on the left
  logic [4:0] h_word, l_word;

  assign h_word = {h_q, H};      // at cycle 5's edge: {H1, H2, H3, H4, H5}
  assign l_word = {l_q, L};

  // Capture H and L on the rising edge that ends each phase 2, when cycle k's decision
  // D_k = H_k + L_k - 1 is stable (the comparators hold it from their strobe to the next)
  always_ff @(posedge CLK or negedge RST_S_N) begin
    if (!RST_S_N) begin
      h_q    <= 4'd0;
      l_q    <= 4'd0;
      DOUT   <= 6'd0;
      DVALID <= 1'b0;
    end else begin
      h_q <= h_word[3:0];
      l_q <= l_word[3:0];
      if (RUN && CYC == 3'd5) begin
        // Add the two words: code = sum_k (H_k + L_k) 2^(5-k) = {H1..H5} + {L1..L5}
        DOUT   <= {1'b0, h_word} + {1'b0, l_word};
        DVALID <= 1'b1;
      end else begin
        DVALID <= 1'b0;
      end
    end
  end

endmodule
