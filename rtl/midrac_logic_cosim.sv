// midrac_logic_cosim: midrac_logic with one input and one output vector, for ngspice's d_cosim
// with Icarus Verilog (analog/midrac_logic_if.spice). d_cosim maps a vector's bits to its
// digital nodes most significant bit first, so the netlist lists
//     inputs  [CLK RST_N TEST H L]                                     = din[4:0]
//     outputs [FIRST_N DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 DVALID]     = dout[7:0]
// FIRST leaves inverted (an inverter kit cell restores it at the pin): d_cosim holds every
// output at 0 until the simulation starts, so the operating point then has the reset state,
// FIRST = 1, DOUT = 0, DVALID = 0.
// The time unit is 1 ns with 1 ps precision; the logic itself has no delays (d_cosim's delay
// parameter and the bridges set them in the netlist).
`timescale 1ns / 1ps
module midrac_logic_cosim (
    input  logic [4:0] din,    // {CLK, RST_N, TEST, H, L}
    output logic [7:0] dout    // {~FIRST, DOUT[5:0], DVALID}
);

  logic       first, dvalid;
  logic [5:0] code;

  midrac_logic u_logic (
      .CLK   (din[4]),
      .RST_N (din[3]),
      .TEST  (din[2]),
      .H     (din[1]),
      .L     (din[0]),
      .FIRST (first),
      .DOUT  (code),
      .DVALID(dvalid)
  );

  assign dout = {~first, code, dvalid};

endmodule
