// Logic self-check around the model
`timescale 1ns / 1ps
module midrac_logic_tb;

  localparam real TCLK = 50.0;
  localparam real VREF = 0.8;            // differential reference
  localparam real LSB  = VREF / 32.0;    // 25 mV

  // ---- DUT
  logic       CLK, RST_N, TEST, H, L;
  logic       FIRST, DVALID;
  logic [5:0] DOUT;

  midrac_logic dut (
      .CLK(CLK), .RST_N(RST_N), .TEST(TEST), .H(H), .L(L),
      .FIRST(FIRST), .DOUT(DOUT), .DVALID(DVALID)
  );

  // ---- clock: rising edge at t = 0
  initial begin
    CLK = 1'b0;
    #0 CLK = 1'b1;
    forever #(TCLK / 2) CLK = ~CLK;
  end

  // ---- analog part: the model with its thresholds offset inside the redundancy, gain 2, no noise
  localparam real TH_H = VREF / 4.0 + 0.030;
  localparam real TH_L = -VREF / 4.0 - 0.045;
  real vin;           // input presented to the next P3
  real vin_conv;      // input sampled at the last P3 (the conversion in flight)
  real vres;
  int  p3_count;

  midrac_model #(
      .GS(2.0), .GD(1.0), .VO(0.0), .TH_H(TH_H), .TH_L(TH_L), .NOISE(0.0)
  ) analog (
      .CLK(CLK), .FIRST(FIRST), .VIN(vin), .H(H), .L(L), .VRES(vres)
  );

  // Note the input of each P3 from the model's FIRST_L latch
  initial p3_count = 0;
  always @(negedge CLK) if (analog.first_l) begin
    vin_conv = vin;
    p3_count = p3_count + 1;
  end

  // ---- ideal code
  function automatic int ideal_code(input real v);
    int c;
    c = $rtoi($floor(v / LSB + 0.5)) + 31;
    if (c < 0)  c = 0;
    if (c > 62) c = 62;
    return c;
  endfunction

  // ---- inputs: fixed list, then a fixed-seed spread over and beyond the range
  localparam int NFIX  = 24;
  localparam int NRAND = 40;
  localparam int NIN   = NFIX + NRAND;
  real vins [NIN];
  initial begin : fill
    int unsigned x;
    real         v, f;
    vins[0]  =  0.0;            // mid-scale: 31
    vins[1]  =  0.8;            // + full scale: 62
    vins[2]  = -0.8;            // - full scale: 0
    vins[3]  =  0.79;
    vins[4]  = -0.79;
    vins[5]  =  0.95;           // beyond full scale: clamped
    vins[6]  = -0.95;
    vins[7]  =  0.201;          // beside +-Vref/4 and beside the offset thresholds
    vins[8]  =  0.199;
    vins[9]  = -0.199;
    vins[10] = -0.201;
    vins[11] =  TH_H + 0.001;
    vins[12] =  TH_H - 0.001;
    vins[13] =  TH_L + 0.001;
    vins[14] =  TH_L - 0.001;
    vins[15] =  0.4 + 0.3 * LSB;
    vins[16] = -0.4 - 0.3 * LSB;
    vins[17] =  0.6 - 0.25 * LSB;
    vins[18] = -0.6 + 0.25 * LSB;
    vins[19] =  0.7875 - 0.25 * LSB; // either side of the last and first transitions
    vins[20] = -0.7875 + 0.25 * LSB;
    vins[21] =  0.5 * LSB - 0.25 * LSB;  // either side of mid-scale's upper transition
    vins[22] =  0.5 * LSB + 0.25 * LSB;
    vins[23] =  LSB;                 // 32
    x = 32'd12345;
    for (int i = NFIX; i < NIN; i++) begin
      x = x * 32'd1103515245 + 32'd12345;
      v = ((x >> 8) % 100000) / 100000.0 * 1.8 - 0.9;   // -0.9 .. +0.9 V
      f = v / LSB + 0.5 - $floor(v / LSB + 0.5);
      if (f < 0.2) v = v + 0.3 * LSB;                   // keep 0.2 LSB off the transitions
      if (f > 0.8) v = v - 0.3 * LSB;
      vins[i] = v;
    end
  end

  // ---- bookkeeping
  `include "midrac_tb_checks.svh"
  int   conversions = 0;
  int   idx = 0;                // index of the input being converted
  realtime t_first_rise, t_dvalid_rise, t_release_edge;
  logic expect_first_dvalid;    // next DVALID is the first after a release
  logic check_dvalid_period;    // DVALID pulses are 250 ns apart
  logic in_reset;

  // FIRST moves only on falling CLK edges; one period high in five
  always @(FIRST) if (rst_seen && !in_reset) begin
    if ($realtime != t_clk_fall) fail("FIRST moved away from a falling CLK edge");
    if (FIRST === 1'b1) begin
      if (t_first_rise > 0 && ($realtime - t_first_rise) != 5 * TCLK)
        fail("FIRST pulses not 250 ns apart");
      t_first_rise = $realtime;
    end else if (FIRST === 1'b0 && t_first_rise > 0) begin
      if (($realtime - t_first_rise) != TCLK) fail("FIRST not high for one period");
    end
  end

  // in reset: FIRST = 1, DOUT = 0, DVALID = 0
  always @(negedge CLK) if (in_reset && rst_seen) begin
    #1;
    if (in_reset && (FIRST !== 1'b1 || DOUT !== 6'd0 || DVALID !== 1'b0))
      fail("outputs not at their reset values in reset");
  end

  // DVALID: timing and the code
  always @(posedge DVALID) begin
    if ($realtime != t_clk_rise) fail("DVALID rose away from a rising CLK edge");
    if ($realtime - t_first_rise != TCLK / 2) fail("DVALID not 25 ns after FIRST rose");
    if (expect_first_dvalid) begin
      if ($realtime - t_release_edge != 6.5 * TCLK)
        fail($sformatf("first DVALID %0.1f ns after the release edge, 325 expected",
                       $realtime - t_release_edge));
      expect_first_dvalid = 1'b0;
    end else if (check_dvalid_period && $realtime - t_dvalid_rise != 5 * TCLK) begin
      fail("DVALID pulses not 250 ns apart");
    end
    check_dvalid_period = 1'b1;
    t_dvalid_rise = $realtime;
    #1;
    if (DOUT !== ideal_code(vin_conv))
      fail($sformatf("input %0d, %.4f V: code %0d, %0d expected", idx, vin_conv, DOUT,
                     ideal_code(vin_conv)));
    conversions++;
    idx = idx + 1;
    if (idx < NIN) vin = vins[idx];
  end

  always @(negedge DVALID) if (rst_seen && !in_reset && $realtime - t_dvalid_rise != TCLK)
    fail("DVALID not high for exactly one period");

  // release RST_N inside the window (CLK high, 2 ns after its rising edge to 5 ns before its
  // falling edge); the edge that first samples it is the next falling edge
  task automatic release_at(input real offset);
    @(posedge CLK);
    #(offset);
    RST_N        = 1'b1;
    in_reset     = 1'b0;
    t_first_rise = 0;
    @(negedge CLK);
    t_release_edge      = $realtime;
    expect_first_dvalid = 1'b1;
    check_dvalid_period = 1'b0;
  endtask

  // ---- stimulus
  initial begin
    RST_N    = 1'bx;                // undefined before the reset, as after power-up
    TEST     = 1'b0;
    in_reset = 1'b1;
    t_first_rise = 0;  t_dvalid_rise = 0;  t_release_edge = 0;
    expect_first_dvalid = 1'b0;
    check_dvalid_period = 1'b0;
    #0;
    vin = vins[0];
    #13;
    RST_N = 1'b0;                   // reset asserted asynchronously, between clock edges
    #(8 * TCLK);
    release_at(10.0);

    // first half of the inputs
    wait (idx == NIN / 2);

    // reset in the middle of a conversion (cycle 3): every output to its reset value at once
    @(negedge CLK);
    @(negedge CLK);
    @(negedge CLK);
    #7.3;
    RST_N    = 1'b0;
    in_reset = 1'b1;
    #0.001;
    if (FIRST !== 1'b1 || DOUT !== 6'd0 || DVALID !== 1'b0)
      fail("asynchronous reset did not take the outputs to their reset values");
    #(3 * TCLK);
    vin = vins[idx];                // the conversion cut by the reset is repeated
    release_at(19.5);               // late in the window: 5.5 ns before the falling edge

    wait (idx == NIN);
    #(2 * TCLK);
    if (conversions != NIN)
      fail($sformatf("%0d conversions, %0d expected", conversions, NIN));
    if (p3_count < NIN) fail("fewer P3 phases than conversions");
    $display("conversions = %0d", conversions);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", $countones(unknown_seen));
    // Leave the verdict to the printed counts: a failed check is a figure, not a crash
    $finish;
  end

  // a bound on the run
  initial begin
    #(400 * 5 * TCLK);
    $display("failures = %0d", failures + 1);
    $display("unknown_outputs = %0d", $countones(unknown_seen));
    $fatal(1, "midrac_logic_tb timed out");
  end

endmodule
