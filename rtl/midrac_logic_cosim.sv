// Logic wrapper for d_cosim
`timescale 1ns / 1ps
module midrac_logic_cosim (
    input  logic [4:0] din,    // {CLK, RST_N, TEST, H, L}, d_cosim's nodes most significant bit first
    output logic [7:0] dout    // {~FIRST, DOUT[5:0], DVALID}
);

  logic       first, dvalid;
  logic [5:0] code;

  // Leave the delays to the netlist (d_cosim's delay parameter and the bridges)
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

  // Send FIRST inverted, restored by a kit inverter at the pin. d_cosim holds every output at 0
  // until the simulation starts, so the operating point then has the reset state.
  assign dout = {~first, code, dvalid};

endmodule
