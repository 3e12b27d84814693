// Logic test mode around the model
`timescale 1ns / 1ps
module midrac_test_tb;

  localparam real TCLK  = 50.0;
  localparam real VREF  = 0.8;
  localparam real LSB   = VREF / 32.0;
  localparam real NEVER = 1.0e12;

  logic       CLK, RST_N, TEST, H, L;
  logic       FIRST, DVALID;
  logic [5:0] DOUT;

  midrac_logic dut (
      .CLK(CLK), .RST_N(RST_N), .TEST(TEST), .H(H), .L(L),
      .FIRST(FIRST), .DOUT(DOUT), .DVALID(DVALID)
  );

  // run the clock, its first rising edge at t = 0
  initial begin
    CLK = 1'b0;
    #0 CLK = 1'b1;
    forever #(TCLK / 2) CLK = ~CLK;
  end

  // ---- analog part: the model, ideal (gain 2, thresholds at +-Vref/4, no noise)
  real  vin_next;                   // input that the next P3 samples
  real  vin_conv;                   // input sampled at the last P3
  real  vres;
  logic ph_p3, ph_h, ph_l;          // the last phase 1 that strobed: P3 or not, and its decisions
  int   p1i_since_p3;

  midrac_model #(
      .GS(2.0), .GD(1.0), .VO(0.0), .TH_H(VREF / 4.0), .TH_L(-VREF / 4.0), .NOISE(0.0)
  ) analog (
      .CLK(CLK), .FIRST(FIRST), .VIN(vin_next), .H(H), .L(L), .VRES(vres)
  );

  initial begin
    vin_next     = 0.0;
    vin_conv     = 0.0;
    ph_p3        = 1'b0;
    ph_h         = 1'b0;
    ph_l         = 1'b0;
    p1i_since_p3 = 0;
  end

  // Note each phase 1 from the model's FIRST_L latch, and its decisions 0.5 ns after H and L are out
  always @(negedge CLK) begin : phase_1
    if (analog.first_l === 1'b1) begin
      vin_conv     = vin_next;
      p1i_since_p3 = 0;
    end else begin
      p1i_since_p3 = p1i_since_p3 + 1;
    end
    ph_p3 = analog.first_l;
    #(analog.T_STROBE + analog.T_DECIDE + 0.5);
    ph_h = H;
    ph_l = L;
  end

  function automatic int ideal_code(input real v);
    int c;
    c = $rtoi($floor(v / LSB + 0.5)) + 31;
    if (c < 0)  c = 0;
    if (c > 62) c = 62;
    return c;
  endfunction

  // Track the expected behaviour around each change of TEST or RST_N, from the falling edge that
  // first samples it (edge 0)
  realtime t_test_rise = NEVER;     // edge 0 of entering test mode
  realtime t_test_fall = NEVER;     // edge 0 of leaving it
  realtime t_quiet_from = 0;        // DVALID low after this ...
  realtime t_first_code = NEVER;    // ... until this edge, which brings the first whole code

  `include "midrac_tb_checks.svh"
  int   conversions = 0;
  int   pairs = 0;
  logic in_reset = 1'b1;
  realtime t_last_code = 0;

  // check that the outputs move only on clock edges outside reset
  always @(FIRST) if (rst_seen && !in_reset && $realtime != t_clk_fall)
    fail("FIRST moved away from a falling CLK edge");
  always @(DOUT or DVALID) if (rst_seen && !in_reset && $realtime != t_clk_rise)
    fail("DOUT or DVALID moved away from a rising CLK edge");

  // check FIRST held high from 2 periods after entering test mode to 2 after leaving it
  always @(negedge CLK) if (!in_reset) begin : first_check
    realtime t;
    t = $realtime;
    #1;
    if (t >= t_test_rise + 2 * TCLK && t < t_test_fall + 2 * TCLK && FIRST !== 1'b1)
      fail("FIRST not held high in test mode");
  end

  // check DOUT and DVALID after each rising edge
  always @(posedge CLK) if (!in_reset) begin : output_check
    realtime t;
    t = $realtime;
    #1;
    if (t >= t_test_rise + 3.5 * TCLK && t <= t_test_fall + 2.5 * TCLK) begin
      // a test pair: the decisions of the phase 1 just ended, which was a P3
      if (ph_p3 !== 1'b1) fail("a phase 1 in test mode was not a P3");
      if (DVALID !== 1'b1) fail("DVALID low in test mode");
      if (DOUT !== {4'b0000, ph_h, ph_l})
        fail($sformatf("test mode: DOUT %b, %b expected", DOUT, {4'b0000, ph_h, ph_l}));
      pairs++;
    end else if (t > t_quiet_from && t < t_first_code) begin
      if (DVALID !== 1'b0) fail("DVALID high before the first whole conversion");
    end else begin
      if (t == t_first_code && DVALID !== 1'b1)
        fail("no code 6.5 periods after leaving test mode or reset");
      if (DVALID === 1'b1) begin
        // a normal code: a whole conversion, its P3 followed by four P1I phases
        if (p1i_since_p3 != 4)
          fail($sformatf("code after %0d P1I phases, 4 expected", p1i_since_p3));
        if (DOUT !== ideal_code(vin_conv))
          fail($sformatf("input %.4f V: code %0d, %0d expected", vin_conv, DOUT,
                         ideal_code(vin_conv)));
        if (t != t_first_code && t - t_last_code != 5 * TCLK) fail("codes not 250 ns apart");
        t_last_code = t;
        conversions++;
      end
    end
  end

  // Apply each step of a staircase in phase 2, 10 ns after CLK falls, as a tester does
  task automatic staircase(input real start, input real stop, input real step);
    int n;
    n = $rtoi((stop - start) / step + 0.5) + 1;
    for (int k = 0; k < n; k++) begin
      @(negedge CLK);
      #10;
      vin_next = start + k * step;
    end
  endtask

  // Change TEST while CLK is high, 15 ns before the falling edge that samples it
  task automatic set_test(input logic value);
    @(posedge CLK);
    #10;
    TEST = value;
    @(negedge CLK);
    if (value) begin
      t_test_rise  = $realtime;
      t_test_fall  = NEVER;
      t_quiet_from = NEVER;
      t_first_code = NEVER;
    end else begin
      t_test_fall  = $realtime;
      t_quiet_from = $realtime + 2.5 * TCLK;
      t_first_code = $realtime + 6.5 * TCLK;
    end
  endtask

  // Release RST_N 10 ns after a rising edge, inside its window
  task automatic release_reset;
    @(posedge CLK);
    #10;
    RST_N    = 1'b1;
    in_reset = 1'b0;
    @(negedge CLK);
    if (TEST) begin
      t_test_rise  = $realtime;
      t_test_fall  = NEVER;
      t_quiet_from = $realtime - 1;
      t_first_code = NEVER;
    end else begin
      t_quiet_from = $realtime - 1;
      t_first_code = $realtime + 6.5 * TCLK;
    end
  endtask

  task automatic conversions_at(input real v, input int n);
    vin_next = v;
    for (int k = 0; k < n; k++) @(posedge DVALID);
    #1;
  endtask

  initial begin
    RST_N = 1'bx;
    TEST  = 1'b0;
    #13;
    $display("reset, then normal conversions");
    RST_N = 1'b0;
    #(8 * TCLK);
    release_reset;
    conversions_at(0.3, 2);
    conversions_at(-0.41, 1);

    $display("test mode entered in the middle of a conversion, staircase over both thresholds");
    @(negedge CLK);
    @(negedge CLK);
    set_test(1'b1);
    staircase(-0.30, 0.30, 0.010);
    staircase(VREF / 4 - 0.060, VREF / 4 + 0.060, 0.005);

    $display("test mode left, normal conversions");
    set_test(1'b0);
    conversions_at(0.137, 2);
    conversions_at(-0.7, 1);

    $display("test mode again, then a reset with TEST high");
    set_test(1'b1);
    staircase(-0.26, -0.14, 0.005);
    #7.3;
    RST_N    = 1'b0;
    in_reset = 1'b1;
    t_test_rise = NEVER;
    #0.001;
    if (FIRST !== 1'b1 || DOUT !== 6'd0 || DVALID !== 1'b0)
      fail("reset did not take the outputs to their reset values");
    #(3 * TCLK);
    release_reset;
    staircase(0.5, -0.5, -0.050);
    staircase(-0.5, 0.5, 0.050);

    $display("test mode left after the reset");
    set_test(1'b0);
    conversions_at(0.02, 2);

    if (pairs < 120) fail($sformatf("%0d test pairs checked, at least 120 expected", pairs));
    if (conversions < 8) fail($sformatf("%0d codes checked, at least 8 expected", conversions));
    $display("pairs = %0d", pairs);
    $display("conversions = %0d", conversions);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", $countones(unknown_seen));
    // Leave the verdict to the printed counts: a failed check is a figure, not a crash
    $finish;
  end

  // bound the run
  initial begin
    #(600 * TCLK);
    $display("failures = %0d", failures + 1);
    $display("unknown_outputs = %0d", $countones(unknown_seen));
    $fatal(1, "midrac_test_tb timed out");
  end

endmodule
