// Tone through the model and the logic
`timescale 1ns / 1ps
module midrac_model_tone_tb;

  // Model parameters, from the model bench's fit
  parameter real GS        = 2.0;
  parameter real GD        = 1.0;
  parameter real VO        = 0.0;
  parameter real TH_H      = 0.2;
  parameter real TH_L      = -0.2;
  parameter real SR        = 1.0e6;   // V/ns
  parameter real TAU       = 1.0e-6;  // ns
  parameter real T_SAMPLE  = 4.5;     // ns
  parameter real T_P2_RISE = 5.5;
  parameter real T_P2_FALL = 4.5;
  parameter real NOISE     = 0.0;     // V rms
  parameter int  SEED      = 1;

  // Tone: bin BIN of POINTS codes at 4 MS/s
  parameter real AMPLITUDE = 0.713;   // V, differential
  parameter int  BIN       = 435;
  parameter int  POINTS    = 1024;

  localparam real TCLK  = 50.0;
  localparam real TCONV = 5.0 * TCLK;
  localparam real FIN   = BIN / (POINTS * TCONV);  // per ns
  localparam real STEP  = 0.05;                    // input update, ns

  logic       CLK, RST_N, TEST, FIRST, H, L, DVALID;
  logic [5:0] DOUT;
  real        vin, vres;

  midrac_model #(
      .GS(GS), .GD(GD), .VO(VO), .TH_H(TH_H), .TH_L(TH_L), .SR(SR), .TAU(TAU),
      .NOISE(NOISE), .SEED(SEED),
      .T_SAMPLE(T_SAMPLE), .T_P2_RISE(T_P2_RISE), .T_P2_FALL(T_P2_FALL)
  ) analog (
      .CLK(CLK), .FIRST(FIRST), .VIN(vin), .H(H), .L(L), .VRES(vres)
  );

  midrac_logic logic_part (
      .CLK(CLK), .RST_N(RST_N), .TEST(TEST), .H(H), .L(L),
      .FIRST(FIRST), .DOUT(DOUT), .DVALID(DVALID)
  );

  // Run the clock, first rising edge at t = 0
  initial begin
    CLK = 1'b0;
    #0 CLK = 1'b1;
    forever #(TCLK / 2) CLK = ~CLK;
  end

  // Update the tone every STEP
  initial vin = 0.0;
  always #(STEP) vin = AMPLITUDE * $sin(2.0 * 3.141592653589793 * FIN * $realtime);

  // Release the reset inside its window while CLK is high
  initial begin
    TEST  = 1'b0;
    RST_N = 1'b0;
    repeat (4) @(posedge CLK);
    #10.0 RST_N = 1'b1;
    $display("tone: %0d codes at bin %0d, %.6f MHz, amplitude %.4f V", POINTS, BIN,
             1.0e3 * FIN, AMPLITUDE);
  end

  // Collect codes at DVALID from the second conversion on
  int      count = -1;
  realtime last_valid = 0;
  always @(posedge DVALID) begin
    #1;
    if (count >= 0 && $realtime - last_valid != TCONV)
      $fatal(1, "DVALID %0.1f ns after the last one, %0.1f expected", $realtime - last_valid, TCONV);
    if ($isunknown(DOUT) || DOUT > 6'd62) $fatal(1, "code %b out of range at %0.1f ns", DOUT, $realtime);
    last_valid = $realtime;
    if (count >= 0) $display("tone_code %0d %0d", count, DOUT);
    count++;
    if (count == POINTS) $finish;
  end

  // Bound the run
  initial begin
    #((POINTS + 10) * TCONV);
    $fatal(1, "tone bench: %0d of %0d codes before the time-out", count, POINTS);
  end

endmodule
