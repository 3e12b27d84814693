// I and Q reset release pair
`timescale 1ns / 1ps
module midrac_pair_tb;

  localparam real TCLK = 50.0;
  localparam real SKEW = 0.5;      // between the two instances' clocks, each way in turn

  logic clk, rst_n;
  logic clk_i, clk_q;
  real  d_i, d_q;                  // clock delays of the two instances
  logic h_i, l_i, h_q, l_q;
  logic first_i, first_q, dvalid_i, dvalid_q;
  logic [5:0] dout_i, dout_q;

  midrac_logic u_i (
      .CLK(clk_i), .RST_N(rst_n), .TEST(1'b0), .H(h_i), .L(l_i),
      .FIRST(first_i), .DOUT(dout_i), .DVALID(dvalid_i)
  );
  midrac_logic u_q (
      .CLK(clk_q), .RST_N(rst_n), .TEST(1'b0), .H(h_q), .L(l_q),
      .FIRST(first_q), .DOUT(dout_q), .DVALID(dvalid_q)
  );

  // reference clock, rising at t = 0; each instance's clock is a delayed copy
  initial begin
    clk = 1'b0;
    #0 clk = 1'b1;
    forever #(TCLK / 2) clk = ~clk;
  end
  always @(clk) clk_i <= #(d_i) clk;
  always @(clk) clk_q <= #(d_q) clk;

  // comparator stand-ins: a fixed decision pattern, different on I and Q
  initial begin
    h_i = 1'b1; l_i = 1'b1;
    h_q = 1'b0; l_q = 1'b1;
  end

  int pair_mismatches = 0;
  int outside_mismatches = 0;
  int dvalids;
  logic comparing = 1'b0;
  logic outside = 1'b0;

  // compare FIRST and DVALID in the middle of every phase, away from both instances' edges
  always @(clk) if (comparing) begin
    #(TCLK / 4);
    if (comparing && (first_i !== first_q || dvalid_i !== dvalid_q)) begin
      if (outside) outside_mismatches++;
      else begin
        pair_mismatches++;
        $display("MISMATCH at %0.3f ns: FIRST %b/%b DVALID %b/%b (skew %0.1f ns)",
                 $realtime, first_i, first_q, dvalid_i, dvalid_q, d_q - d_i);
      end
    end
  end
  always @(posedge dvalid_i) if (comparing) dvalids++;

  // one reset and release at 'offset' ns after the reference clock's rising edge
  task automatic run(input real offset, input logic is_outside);
    @(negedge clk);
    #10;
    rst_n = 1'b0;
    #(3 * TCLK);
    @(posedge clk);
    #(offset);
    rst_n     = 1'b1;
    dvalids   = 0;
    outside   = is_outside;
    comparing = 1'b1;
    #(14 * TCLK);
    comparing = 1'b0;
    if (!is_outside && dvalids == 0) begin
      pair_mismatches++;
      $display("NO DVALID after the release at offset %0.2f ns", offset);
    end
  endtask

  // Release across the whole window at both instances, both ends included
  real offsets[] = '{2.5, 3.0, 5.0, 8.0, 11.0, 14.0, 17.0, 19.0, 19.5};

  initial begin
    rst_n = 1'b0;
    d_i   = 0.0;
    d_q   = 0.0;
    for (int s = 0; s < 2; s++) begin
      d_i = (s == 0) ? 0.0 : SKEW;   // Q late, then Q early
      d_q = (s == 0) ? SKEW : 0.0;
      foreach (offsets[k]) run(offsets[k], 1'b0);
    end
    // Release between the two instances' falling edges for contrast. One instance then
    // leaves reset a cycle after the other (sampling 50 ns apart, 31 degrees at 1.7 MHz),
    // which is the reason for the window, so outside_window_mismatches is not a failure.
    d_i = 0.0;
    d_q = SKEW;
    run(TCLK / 2 + SKEW / 2, 1'b1);
    $display("pair_mismatches = %0d", pair_mismatches);
    $display("outside_window_mismatches = %0d", outside_mismatches);
    // Leave the verdict to the printed count: a failed check is a figure, not a crash
    $finish;
  end

endmodule
