// midrac_logic: digital part of the Midrac cyclic ADC (sequencer and corrector), for
// sky130_fd_sc_hd.
//
// TEST is on the port list for the test mode (DOUT = {0000, H_1, L_1} of each conversion).
// That output is not built yet: TEST is not used, and DOUT is the corrected code whatever TEST is.
//
// Every output is defined (0 or 1) from the moment RST_N is low: FIRST = 1, DOUT = 0, DVALID = 0.
`timescale 1ns / 1ps
module midrac_logic (
    input  logic       CLK,     // converter clock, 20 MHz (from the clock generator's CLKO)
    input  logic       RST_N,   // active-low reset; release it as midrac_seq and tb/midrac_pair_tb.sv say
    input  logic       TEST,    // test mode select (not used yet, see above)
    input  logic       H,       // sub-ADC comparator at +Vref/4, held from ~2 ns after each strobe
    input  logic       L,       // sub-ADC comparator at -Vref/4
    output logic       FIRST,   // to the clock generator: next phase 1 is P3 (cycle 1)
    output logic [5:0] DOUT,    // code, offset binary 0..62, 31 = mid-scale
    output logic       DVALID   // high for one clock period with each new DOUT
);

  logic [2:0] cyc;
  logic       run;
  logic       rst_s_n;

  midrac_seq u_seq (
      .CLK    (CLK),
      .RST_N  (RST_N),
      .FIRST  (FIRST),
      .CYC    (cyc),
      .RUN    (run),
      .RST_S_N(rst_s_n)
  );

  midrac_corr u_corr (
      .CLK    (CLK),
      .RST_S_N(rst_s_n),
      .CYC    (cyc),
      .RUN    (run),
      .H      (H),
      .L      (L),
      .DOUT   (DOUT),
      .DVALID (DVALID)
  );

endmodule
