// midrac_logic: logic of the Midrac cyclic ADC
//
// Every output is defined (0 or 1) from the moment RST_N is low: FIRST = 1, DOUT = 0, DVALID = 0.
`timescale 1ns / 1ps
module midrac_logic (
    input  logic       CLK,     // converter clock, 20 MHz (from the clock generator's CLKO)
    input  logic       RST_N,   // active-low reset; release it as midrac_seq and tb/midrac_pair_tb.sv say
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

  // Switch to the test pairs only once they come from test-mode P3 phases. Take the falling CLK
  // edge that first samples a change of TEST as edge 0 (with TEST high through a reset, the edge
  // that first samples the release). After a rise, the first pair reaches DOUT with DVALID on
  // the rising edge 3.5 periods after edge 0 (175-225 ns after TEST rises at 20 MHz), and DVALID
  // stays high from then on. After a fall, the last pair comes 2.5 periods after edge 0, DVALID
  // is low from 3.5 periods, and the first code of a whole conversion comes 6.5 periods after
  // edge 0, as after a reset release. Until the first pair, DOUT holds the last code; no
  // conversion cut by TEST raises DVALID.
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
