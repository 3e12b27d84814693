// Converter logic
`timescale 1ns / 1ps
module midrac_logic (
    input  logic       CLK,     // converter clock, 20 MHz (from the clock generator's CLKO)
    input  logic       RST_N,   // active-low reset, released inside its window while CLK is high
    input  logic       TEST,    // test mode select, static during a test
    input  logic       H,       // sub-ADC comparator at +Vref/4, held from ~2 ns after each strobe
    input  logic       L,       // sub-ADC comparator at -Vref/4
    output logic       FIRST,   // to the clock generator: next phase 1 is P3 (cycle 1)
    output logic [5:0] DOUT,    // code, offset binary 0..62, 31 = mid-scale; test mode: {0000, H1, L1}
    output logic       DVALID   // high for one clock period with each new code; high in test mode
);

  logic [2:0] cyc;
  logic       run;
  logic       rst_s_n;
  logic       tmode;
  logic [5:0] code;
  logic       code_valid;

  midrac_seq u_seq (
      .CLK    (CLK),
      .RST_N  (RST_N),
      .TEST   (TEST),
      .FIRST  (FIRST),
      .CYC    (cyc),
      .RUN    (run),
      .TMODE  (tmode),
      .RST_S_N(rst_s_n)
  );

  midrac_corr u_corr (
      .CLK    (CLK),
      .RST_S_N(rst_s_n),
      .CYC    (cyc),
      .RUN    (run),
      .H      (H),
      .L      (L),
      .DOUT   (code),
      .DVALID (code_valid)
  );

  // Switch to the test pairs only once they come from test-mode P3 phases
  midrac_testmux u_testmux (
      .CLK       (CLK),
      .RST_S_N   (rst_s_n),
      .TMODE     (tmode),
      .H         (H),
      .L         (L),
      .CODE      (code),
      .CODE_VALID(code_valid),
      .DOUT      (DOUT),
      .DVALID    (DVALID)
  );

endmodule
