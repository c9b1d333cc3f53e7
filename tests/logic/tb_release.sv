// ------------------------------------------------------------------
// tb_release.sv  PD and RST_N release sequence (R5, R7)
// ------------------------------------------------------------------
// The source steps on bclk. After each release the stream must be
// 1011 0010 from its first bit, with nothing on rz or bclk during the
// hold-off; the first sample is the fifth REF edge after release (two
// synchroniser edges, then three hold-off periods).
`timescale 1ns / 1ps

module tb_release;

  localparam real T   = 166.666;      // REF period, whole ps
  localparam real TOL = 0.01;

  logic       refclk = 1'b0, rst_n = 1'b1, pd = 1'b0;
  logic [4:0] m      = 5'd2;
  logic [3:0] code   = 4'd9;
  logic       data, rz, bclk, arm;
  logic [3:0] code_q;
  logic [7:0] want   = 8'b1011_0010;
  int         fails  = 0, total_fails = 0;
  real        t_edge = -1.0, t_clr = -1.0;

  serpa_rz  dut (.refclk, .rst_n, .pd, .data, .m, .code, .rz, .code_q, .bclk, .arm);
  serpa_src src (.bclk, .rst_n, .pd, .sel(2'd3), .data);

  always #(T / 2.0) refclk = ~refclk;
  always @(posedge refclk) t_edge = $realtime;

  task automatic check(input bit ok, input string what);
    if (!ok) begin
      fails++;
      $display("  miss at %0.3f ns: %s", $realtime, what);
    end
  endtask

  // outputs move only at a REF edge or at a clear
  always @(rz, bclk, arm, code_q)
    if ($realtime > 0.0)
      check($realtime == t_edge || $realtime == t_clr, "output moved between REF edges");

  task automatic clear(input bit use_pd);
    t_clr = $realtime;
    if (use_pd) pd = 1'b1;
    else        rst_n = 1'b0;
    #0.001;
    check(rz === 1'b0 && bclk === 1'b0 && arm === 1'b0 && code_q === 4'd0,
          "not cleared at once");
    repeat (3) begin
      @(posedge refclk); #TOL;
      check(rz === 1'b0 && bclk === 1'b0, "rz or bclk in clear");
    end
  endtask

  // release at phase ns after a REF edge, then read nbits bits
  task automatic release_and_read(input string name, input bit use_pd,
                                  input real phase, input int nbits);
    real t_rel, t_first;
    fails = 0;
    @(posedge refclk); #phase;
    t_rel = $realtime;
    if (use_pd) pd = 1'b0;
    else        rst_n = 1'b1;
    repeat (4) begin
      @(posedge refclk); #TOL;
      check(rz === 1'b0 && bclk === 1'b0, "rz or bclk in hold-off");
    end
    check(code_q === code, "code not applied in hold-off");
    for (int b = 0; b < nbits; b++)
      for (int k = 0; k < m; k++) begin
        @(posedge refclk);
        if (b == 0 && k == 0) t_first = $realtime;
        #TOL;
        if (k == 0) begin
          check(bclk === 1'b1, $sformatf("no bclk at bit %0d", b));
          check(rz === want[7 - b % 8], $sformatf("bit %0d reads %b", b, rz));
        end else begin
          check(bclk === 1'b0 && rz === 1'b0, $sformatf("rz or bclk late in bit %0d", b));
        end
      end
    check(t_first - t_rel > 4.0 * T - TOL && t_first - t_rel <= 5.0 * T + TOL,
          $sformatf("first sample %0.1f ns after release", t_first - t_rel));
    $display("TEST %s %s  (first sample %0.1f ns after release)",
             name, fails ? "FAIL" : "PASS", t_first - t_rel);
    total_fails += fails;
  endtask

  initial begin
    #1.0;                                          // a clear edge after time 0
    t_clr = $realtime;
    pd    = 1'b1;
    #(2.0 * T);
    release_and_read("release_pd_early", 1'b1, 1.0, 16);
    clear(1'b1);
    release_and_read("release_pd_late", 1'b1, T - 1.0, 16);
    clear(1'b0);
    release_and_read("release_rst_n", 1'b0, 40.0, 16);
    #(0.37 * T);                                    // clear mid-bit
    clear(1'b1);
    release_and_read("release_pd_mid_bit", 1'b1, 100.0, 16);
    $finish;
  end

endmodule
