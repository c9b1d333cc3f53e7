// ------------------------------------------------------------------
// rate_tb.sv  model supply power against data rate
// ------------------------------------------------------------------
`timescale 1ns / 1ps

module rate_tb;

  localparam real T = 166.666;          // REF period, whole ps

  logic       refclk = 1'b0, rst_n = 1'b1, pd = 1'b0, rfin_on = 1'b1;
  logic [4:0] m      = 5'd2;
  logic [3:0] code   = 4'd15;
  logic [1:0] sel    = 2'd1;            // 1010
  logic       data, bclk;
  real        env_v, pout_w, pulse_dbm, t_start_ns, width_ns, p_vdda_w, t_wake_ns;

  serpa_model dut (.refclk, .rst_n, .pd, .data, .m, .code, .rfin_on, .bclk, .env_v, .pout_w,
                   .pulse_dbm, .t_start_ns, .width_ns, .p_vdda_w, .t_wake_ns);
  serpa_src   src (.bclk, .rst_n, .pd, .sel, .data);
  serpa_meter meter (.p_w(p_vdda_w));

  always #(T / 2.0) refclk = ~refclk;

  // Each M starts from power-down and is measured from the fourth bit
  // strobe over whole repeats of the two-bit pattern
  real e0, t0, p_avg;

  initial begin
    #1.0 pd = 1'b1;                     // a clear edge after time 0
    for (int divide = 2; divide <= 20; divide++) begin
      @(posedge refclk) #5.0;
      pd = 1'b1;
      m  = divide[4:0];
      repeat (2) @(posedge refclk);
      #5.0 pd = 1'b0;

      repeat (3) @(posedge bclk);
      #0.001;
      e0 = meter.joules();
      t0 = $realtime;
      repeat ((divide <= 4) ? 8 : 4) @(posedge bclk);
      #0.001;
      p_avg = (meter.joules() - e0) / (($realtime - t0) * 1e-9);
      if (p_avg <= 0.0) $fatal(1, "rate_tb: no supply power at M = %0d", divide);
      $display("rate %0d %0.6f", divide, 1e3 * p_avg);
    end
    $finish;
  end

endmodule
