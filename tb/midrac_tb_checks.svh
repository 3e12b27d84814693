// Output checks shared by the logic benches
// Needs CLK, RST_N, FIRST, DOUT and DVALID declared before the `include.

  int         failures = 0;
  logic       rst_seen = 1'b0;          // RST_N has been low
  logic [7:0] unknown_seen = 8'h00;     // output bits seen X or Z
  realtime    t_clk_rise = 0, t_clk_fall = 0;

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
