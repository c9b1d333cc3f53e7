// ------------------------------------------------------------------
// tb_width.sv  pulse width, M clamp, M at bit boundaries
// ------------------------------------------------------------------
// All ones. rz is high exactly one REF period for each one; a bit
// lasts M' REF periods, M' = M clamped to 2..20, and an M written
// inside a bit applies from the next bit.
`timescale 1ns / 1ps

module tb_width;

  localparam real T   = 166.666;      // REF period, whole ps
  localparam real TOL = 0.01;

  logic       refclk = 1'b0, rst_n = 1'b1, pd = 1'b0;
  logic [4:0] m      = 5'd2;
  logic [3:0] code   = 4'd15;
  logic       data, rz, bclk, arm;
  logic [3:0] code_q;
  int         fails  = 0, total_fails = 0;
  real        t_rise = 0.0, t_fall = 0.0, t_prev = 0.0;
  real        widths[$], periods[$];

  serpa_rz  dut (.refclk, .rst_n, .pd, .data, .m, .code, .rz, .code_q, .bclk, .arm);
  serpa_src src (.bclk, .rst_n, .pd, .sel(2'd0), .data);

  always #(T / 2.0) refclk = ~refclk;

  always @(posedge rz) begin
    if (t_rise > 0.0) periods.push_back($realtime - t_rise);
    t_rise = $realtime;
  end
  always @(negedge rz) if (!pd) widths.push_back($realtime - t_rise);

  task automatic check(input bit ok, input string what);
    if (!ok) begin
      fails++;
      $display("  miss: %s", what);
    end
  endtask

  task automatic start(input logic [4:0] mm);
    @(posedge refclk); #5.0;
    pd = 1'b1;
    m  = mm;
    widths.delete();
    periods.delete();
    t_rise = 0.0;
    @(posedge refclk); #5.0;
    pd = 1'b0;
  endtask

  task automatic run(input string name, input logic [4:0] mm, input int mbit);
    fails = 0;
    start(mm);
    repeat (5 + 6 * mbit) @(posedge refclk);
    #1.0;
    check(widths.size() >= 5, $sformatf("%0d pulses", widths.size()));
    foreach (widths[i])
      check(widths[i] > T - TOL && widths[i] < T + TOL, $sformatf("width %0.3f ns", widths[i]));
    foreach (periods[i])
      check(periods[i] > mbit * T - TOL && periods[i] < mbit * T + TOL,
            $sformatf("bit %0.3f ns, not %0d periods", periods[i], mbit));
    $display("TEST %s %s  (M = %0d: %0d pulses of %0.3f ns every %0.3f ns)", name,
             fails ? "FAIL" : "PASS", mm, widths.size(), widths.size() ? widths[0] : 0.0,
             periods.size() ? periods[0] : 0.0);
    total_fails += fails;
  endtask

  // M written at a bclk rise, then in mid-bit: each from the next bit on
  task automatic boundary(input string name, input bit mid);
    fails = 0;
    start(5'd5);
    repeat (3) @(posedge bclk);
    if (mid) repeat (2) @(posedge refclk);
    #2.0;
    m = 5'd3;
    repeat (20) @(posedge refclk);
    #1.0;
    // periods[0], [1] are whole 5-period bits; [2] is the bit running when M was written
    check(periods.size() >= 5, "too few pulses");
    for (int i = 0; i < periods.size(); i++)
      if (i <= 2) check(periods[i] > 5 * T - TOL && periods[i] < 5 * T + TOL,
                        $sformatf("bit %0d: %0.3f ns, not 5 periods", i, periods[i]));
      else        check(periods[i] > 3 * T - TOL && periods[i] < 3 * T + TOL,
                        $sformatf("bit %0d: %0.3f ns, not 3 periods", i, periods[i]));
    $display("TEST %s %s", name, fails ? "FAIL" : "PASS");
    total_fails += fails;
  endtask

  initial begin
    #1.0 pd = 1'b1;                              // a clear edge after time 0
    #(2.0 * T);
    run("width_m2",   5'd2,  2);
    run("width_m20",  5'd20, 20);
    run("clamp_m0",   5'd0,  2);
    run("clamp_m1",   5'd1,  2);
    run("clamp_m25",  5'd25, 20);
    run("clamp_m31",  5'd31, 20);
    run("width_m7",   5'd7,  7);
    boundary("m_at_bclk", 1'b0);
    boundary("m_mid_bit", 1'b1);
    $finish;
  end

endmodule
