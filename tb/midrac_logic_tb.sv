// midrac_logic_tb: self-checking bench of midrac_logic around a behavioural converter.
//
// The analog part is an ideal 1.5-bit cyclic quantiser with the hardware's timing:
//   - CLK rises at t = 0 (period 50 ns); phase 1 while CLK is high, phase 2 while it is low.
//   - The clock generator's FIRST_L latch is transparent while P2 is high, from ~5.5 ns after
//     CLK falls; the phase 1 that follows is P3 when FIRST_L = 1 (input sampled), else P1I
//     (the residue of the last phase 2 is sampled).
//   - The comparators strobe 0.5 ns after CLK falls (P1C), on the sample of that phase 1, with
//     thresholds at +-Vref/4; H, L are valid 2 ns after the strobe and held until the next one.
//   - Phase 2 forms the residue 2 v - D Vref, D = H + L - 1.
// Checks:
//   - every code against clamp(round(Vin / 25 mV) + 31, 0, 62) for inputs at both ends, at
//     mid-scale, beyond full scale, beside the comparator thresholds and spread over the range;
//   - DVALID: rises on a rising CLK edge, high for exactly one period, 250 ns between pulses,
//     25 ns after FIRST rises; the first one after a reset release comes 325 ns after the
//     falling edge that first samples the release (two synchroniser edges, then one whole
//     conversion), so no partial conversion is ever flagged valid;
//   - FIRST: moves only on falling CLK edges, high in reset, high for one period in five;
//   - a reset asserted in the middle of a conversion takes every output to its reset value at once;
//   - no output bit is X or Z at any time from the moment RST_N first goes low.
// Prints "failures = N" and "unknown_outputs = M" (output bits ever seen unknown) and ends with
// $fatal when either is non-zero.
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

  // ---- behavioural analog part
  real  vin_next;     // input presented to the next P3
  real  vin_conv;     // input sampled at the last P3 (the conversion in flight)
  real  res;          // residue held by the MDAC after phase 2
  logic first_l;      // FIRST_L latch
  int   p3_count;

  initial begin
    first_l  = 1'b1;  // the latch starts defined (transparent at the operating point)
    H        = 1'bx;  // undefined until the first strobe: outputs must not care in reset
    L        = 1'bx;
    res      = 0.0;
    p3_count = 0;
  end

  always @(negedge CLK) begin : analog
    real  v;
    logic hn, ln;
    int   d;
    #0.5;                                   // P1C falls: strobe on this phase 1's sample
    if (first_l) begin
      v        = vin_next;                  // P3: input sampled
      vin_conv = vin_next;
      p3_count = p3_count + 1;
    end else begin
      v = res;                              // P1I: residue sampled
    end
    hn  = (v > VREF / 4.0);
    ln  = (v > -VREF / 4.0);
    d   = int'(hn) + int'(ln) - 1;
    res = 2.0 * v - d * VREF;               // phase 2 output, sampled by the next phase 1
    #2.0;
    H = hn;                                 // comparator outputs valid 2 ns after the strobe
    L = ln;
    #3.0;                                   // P2 rises ~5.5 ns after CLK falls
    first_l = FIRST;                        // the latch passes FIRST (stable since CLK fell)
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
  localparam int NFIX  = 22;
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
    vins[7]  =  0.201;          // beside the first comparators' thresholds (redundancy)
    vins[8]  =  0.199;
    vins[9]  = -0.199;
    vins[10] = -0.201;
    vins[11] =  0.0124;         // either side of the first transition of mid-scale
    vins[12] =  0.0126;
    vins[13] = -0.0124;
    vins[14] = -0.0126;
    vins[15] =  0.4 + 0.3 * LSB;
    vins[16] = -0.4 - 0.3 * LSB;
    vins[17] =  0.6 - 0.2 * LSB;
    vins[18] = -0.6 + 0.2 * LSB;
    vins[19] =  0.7875 - 0.1 * LSB;  // last transition, 61 | 62
    vins[20] = -0.7875 + 0.1 * LSB;  // first transition, 0 | 1
    vins[21] =  LSB;                 // 32
    x = 32'd12345;
    for (int i = NFIX; i < NIN; i++) begin
      x = x * 32'd1103515245 + 32'd12345;
      v = ((x >> 8) % 100000) / 100000.0 * 1.8 - 0.9;   // -0.9 .. +0.9 V
      f = v / LSB + 0.5 - $floor(v / LSB + 0.5);
      if (f < 0.02 || f > 0.98) v = v + 0.1 * LSB;     // keep off the code transitions
      vins[i] = v;
    end
  end

  // ---- bookkeeping
  int   failures = 0;
  int   conversions = 0;
  int   idx = 0;                // index of the input being converted
  logic rst_seen = 1'b0;        // RST_N has been low
  logic [7:0] unknown_seen = 8'h00;
  realtime t_clk_rise, t_clk_fall, t_first_rise, t_dvalid_rise, t_release_edge;
  logic expect_first_dvalid;    // next DVALID is the first after a release
  logic check_dvalid_period;    // DVALID pulses are 250 ns apart
  logic in_reset;

  always @(posedge CLK) t_clk_rise = $realtime;
  always @(negedge CLK) t_clk_fall = $realtime;

  task automatic fail(input string what);
    failures++;
    $display("FAIL at %0.3f ns: %s", $realtime, what);
  endtask

  // no X or Z on any output from the moment RST_N is low (checked 1 ps after, then every 0.5 ns)
  always @(negedge RST_N) if (RST_N === 1'b0) rst_seen = 1'b1;
  initial begin : xz_monitor
    logic [7:0] o;
    wait (rst_seen === 1'b1);
    #0.001;
    forever begin
      o = {FIRST, DOUT, DVALID};
      for (int b = 0; b < 8; b++)
        if (o[b] !== 1'b0 && o[b] !== 1'b1) begin
          if (!unknown_seen[b]) $display("UNKNOWN output bit %0d at %0.3f ns", b, $realtime);
          unknown_seen[b] = 1'b1;
        end
      #0.5;
    end
  end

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
    if (idx < NIN) vin_next = vins[idx];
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
    vin_next = vins[0];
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
    vin_next = vins[idx];           // the conversion cut by the reset is repeated
    release_at(19.5);               // late in the window: 5.5 ns before the falling edge

    wait (idx == NIN);
    #(2 * TCLK);
    if (conversions != NIN)
      fail($sformatf("%0d conversions, %0d expected", conversions, NIN));
    if (p3_count < NIN) fail("fewer P3 phases than conversions");
    $display("conversions = %0d", conversions);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", $countones(unknown_seen));
    if (failures != 0 || unknown_seen != 0) $fatal(1, "midrac_logic_tb failed");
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
