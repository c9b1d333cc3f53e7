// ------------------------------------------------------------------
// tb_code.sv  code_q never moves while rz is high (R8)
// ------------------------------------------------------------------
// All ones; CODE changes on every bclk rise. Checked at every edge:
// code_q holds while rz is high, changes only where rz falls or in
// hold-off, takes the CODE present there, and is a whole REF period
// old at each rz rise. The free runs also write CODE between bclk
// rises, outside its input constraint, to show where code_q is taken.
`timescale 1ns / 1ps

module tb_code;

  localparam real T   = 166.666;      // REF period, whole ps
  localparam real TOL = 0.01;

  logic       refclk = 1'b0, rst_n = 1'b1, pd = 1'b0;
  logic [4:0] m      = 5'd2;
  logic [3:0] code   = 4'd3;
  logic       data, rz, bclk, arm;
  logic [3:0] code_q;
  int         fails  = 0, total_fails = 0;
  bit         live   = 1'b0, free = 1'b0;
  real        t_moved = 0.0;

  serpa_rz  dut (.refclk, .rst_n, .pd, .data, .m, .code, .rz, .code_q, .bclk, .arm);
  serpa_src src (.bclk, .rst_n, .pd, .sel(2'd0), .data);

  always #(T / 2.0) refclk = ~refclk;

  task automatic check(input bit ok, input string what);
    if (!ok) begin
      fails++;
      $display("  miss at %0.3f ns: %s", $realtime, what);
    end
  endtask

  // CODE written at each bclk rise, 7 steps on (all 16 codes)
  always @(posedge bclk) if (!free) #2.0 code = code + 4'd7;
  always #97.3 if (free) code = code + 4'd5;

  always @(code_q) t_moved = $realtime;

  always @(posedge refclk) begin : edge_check
    logic       rz_was;
    logic [3:0] q_was, code_was;
    rz_was   = rz;
    q_was    = code_q;
    code_was = code;
    #TOL;
    if (!pd) begin
      if (rz === 1'b1) check(code_q === q_was, "code_q moved as rz rose or held");
      if (code_q !== q_was)
        check(rz === 1'b0 && (rz_was === 1'b1 || !live), "code_q moved where rz did not fall");
      if (rz_was === 1'b1 && rz === 1'b0)
        check(code_q === code_was, "code_q missed CODE where rz fell");
      if (rz === 1'b1 && rz_was === 1'b0)
        check($realtime - TOL - t_moved >= T - TOL, "code_q younger than a REF period at rz rise");
      if (bclk === 1'b1) live = 1'b1;
    end
  end

  task automatic run(input string name, input logic [4:0] mm, input int nbits,
                     input bit anytime);
    int pulses = 0;
    fails = 0;
    free  = anytime;
    live  = 1'b0;
    m     = mm;
    @(posedge refclk); #5.0;
    pd = 1'b0;
    repeat (4 + nbits * mm) begin
      @(posedge refclk); #TOL;
      if (rz === 1'b1) pulses++;
    end
    check(pulses == nbits, $sformatf("%0d pulses, not %0d", pulses, nbits));
    $display("TEST %s %s  (%0d pulses)", name, fails ? "FAIL" : "PASS", pulses);
    total_fails += fails;
    @(posedge refclk); #30.0;
    pd = 1'b1;
  endtask

  initial begin
    #1.0 pd = 1'b1;                              // a clear edge after time 0
    #(2.0 * T);
    run("code_m2",       5'd2,  32, 1'b0);
    run("code_m3",       5'd3,  20, 1'b0);
    run("code_m20",      5'd20, 6,  1'b0);
    run("code_free_m2",  5'd2,  32, 1'b1);
    run("code_free_m5",  5'd5,  12, 1'b1);
    $finish;
  end

endmodule
