// ------------------------------------------------------------------
// model_tb.sv  model figures: code powers, power ratio, spectrum
// ------------------------------------------------------------------
`timescale 1ns / 1ps

module model_tb;

  localparam real T       = 166.666;     // REF period, whole ps
  localparam real STEP    = 0.25;        // envelope sampling
  localparam real F_RF    = 922.0e6;
  localparam real R_LOAD  = 50.0;
  localparam real PI      = 3.14159265358979;

  logic       refclk = 1'b0, rst_n = 1'b1, pd = 1'b0, rfin_on = 1'b1;
  logic [4:0] m      = 5'd2;
  logic [3:0] code   = 4'd15;
  logic [1:0] sel    = 2'd0;
  logic       data, bclk;
  real        env_v, pout_w, pulse_dbm, t_start_ns, width_ns, p_vdda_w, t_wake_ns;
  int         errors = 0;

  serpa_model dut (.refclk, .rst_n, .pd, .data, .m, .code, .rfin_on, .bclk, .env_v, .pout_w,
                   .pulse_dbm, .t_start_ns, .width_ns, .p_vdda_w, .t_wake_ns);
  serpa_src   src (.bclk, .rst_n, .pd, .sel, .data);
  serpa_meter meter (.p_w(p_vdda_w));

  always #(T / 2.0) refclk = ~refclk;

  // ---- records ------------------------------------------------------
  real times[$], envelope[$];
  real rises[$];

  always #(STEP) begin
    times.push_back($realtime);
    envelope.push_back(env_v);
  end


  task automatic fail(input string what);
    errors++;
    $display("model_tb: %s", what);
  endtask

  // ---- envelope measures, the architecture's definitions --------------
  function automatic real env_mean(input real t0, input real t1, input bit squared);
    real sum = 0.0;
    int  count = 0;
    foreach (times[i])
      if (times[i] >= t0 && times[i] < t1) begin
        sum += squared ? envelope[i] * envelope[i] : envelope[i];
        count++;
      end
    return count ? sum / count : -1.0;
  endfunction

  // first crossing of level after t0, rising or falling
  function automatic real env_cross(input real t0, input real level, input bit rising);
    for (int i = 1; i < times.size(); i++)
      if (times[i - 1] >= t0 &&
          (rising ? (envelope[i - 1] < level && envelope[i] >= level)
                  : (envelope[i - 1] >= level && envelope[i] < level)))
        return times[i - 1] + (level - envelope[i - 1]) * STEP / (envelope[i] - envelope[i - 1]);
    return -1.0;
  endfunction

  // pulse power in dBm of the pulse that rises after t0: settled amplitude,
  // 50% crossings, whole carrier cycles from 40 ns after the rise to no
  // later than 10 ns before the fall; its width goes to last_width
  real last_width;

  function automatic real pulse_power_dbm(input real t0);
    real peak, rise, fall, amplitude, window, p;
    int  cycles;
    peak = 0.0;
    last_width = 0.0;
    foreach (times[i]) if (times[i] >= t0 && times[i] < t0 + 300.0) peak = (envelope[i] > peak) ? envelope[i] : peak;
    rise = env_cross(t0, 0.5 * peak, 1);
    fall = env_cross(rise, 0.5 * peak, 0);
    if (peak <= 0.0 || rise < 0.0 || fall < 0.0) return -200.0;
    amplitude = env_mean(rise + 40.0, fall - 10.0, 0);
    rise = env_cross(t0, 0.5 * amplitude, 1);
    fall = env_cross(rise, 0.5 * amplitude, 0);
    last_width = fall - rise;
    cycles = int'($floor((fall - 10.0 - rise - 40.0) * 1e-9 * F_RF));
    window = cycles / F_RF * 1e9;
    p = env_mean(rise + 40.0, rise + 40.0 + window, 1) / (2.0 * R_LOAD);
    return (p > 0.0) ? 10.0 * $log10(p / 1e-3) : -200.0;
  endfunction

  // ---- stimulus -----------------------------------------------------
  task automatic start(input logic [4:0] mm, input logic [3:0] cc, input logic [1:0] ss);
    @(posedge refclk); #5.0;
    pd   = 1'b1;
    m    = mm;
    code = cc;
    sel  = ss;
    repeat (2) @(posedge refclk);
    #5.0 pd = 1'b0;
  endtask

  // mean supply power over whole repeats of a two-bit pattern after the first
  task automatic average_power(input logic [4:0] mm, input int repeats, output real p_avg);
    real e0, t0;
    start(mm, 4'd15, 2'd1);
    repeat (3) @(posedge bclk);
    #0.001;
    e0 = meter.joules();
    t0 = $realtime;
    repeat (2 * repeats) @(posedge bclk);
    #0.001;
    p_avg = (meter.joules() - e0) / (($realtime - t0) * 1e-9);
  endtask

  real p_dbm[16], w_ns[16];
  real p_fast, p_slow, t_spec0, t_spec1;

  initial begin
    #1.0 pd = 1'b1;                              // a clear edge after time 0
    // codes 1, 8 and 15 at 3 Mb/s, all ones, each held two bits; the
    // second pulse of each code is measured
    start(5'd2, 4'd1, 2'd0);
    foreach (p_dbm[k]) p_dbm[k] = -200.0;
    for (int j = 0; j < 3; j++) begin
      int k;
      k = (j == 0) ? 1 : (j == 1) ? 8 : 15;
      @(posedge bclk) #1.0 code = k;
      @(posedge bclk);
      rises.push_back($realtime);
      @(posedge bclk) #1.0;
    end
    @(posedge bclk);
    repeat (4) @(posedge refclk);
    foreach (rises[j]) begin
      int k;
      k = (j == 0) ? 1 : (j == 1) ? 8 : 15;
      p_dbm[k] = pulse_power_dbm(rises[j]);
      w_ns[k]  = last_width;
      if (p_dbm[k] < -100.0) fail($sformatf("no pulse at code %0d", k));
    end

    // average power, 1010 at code 15, 3 and 0.3 Mb/s
    times.delete();
    envelope.delete();
    average_power(5'd2, 4, p_fast);
    average_power(5'd20, 2, p_slow);

    // spectrum of four whole repeats at 3 Mb/s
    times.delete();
    envelope.delete();
    start(5'd2, 4'd15, 2'd1);
    repeat (3) @(posedge bclk);
    t_spec0 = $realtime;
    repeat (8) @(posedge bclk);
    t_spec1 = $realtime;
    spectrum(t_spec0, t_spec1, 4.0 * T);

    if (p_fast <= 0.0 || p_slow <= 0.0) fail("no supply power");
    for (int k = 1; k <= 15; k += 7)
      $display("p_code%0d_dbm = %0.6f\nwidth_code%0d_ns = %0.4f", k, p_dbm[k], k, w_ns[k]);
    $display("p_avg_3mbps_mw = %0.6f", 1e3 * p_fast);
    $display("p_avg_0p3mbps_mw = %0.6f", 1e3 * p_slow);
    $display("p_ratio_model = %0.6f", p_slow / p_fast);
    $display("errors = %0d", errors);
    $finish;
  end

  // ---- spectrum -------------------------------------------------------
  // Lines of the RF output at 922 MHz + n / period over [t0, t1): the
  // envelope's Fourier coefficients c_n give |c_n|^2 / 2R each, and
  // Parseval gives the whole power as the mean of A^2 / 2R.
  task automatic spectrum(input real t0, input real t1, input real period);
    real re, im, line_w, total_w, inside_w, f, arg;
    int  count;
    total_w = env_mean(t0, t1, 1) / (2.0 * R_LOAD);
    inside_w = 0.0;
    $display("model spectrum, 3 Mb/s 1010, code 15 (serpa_model, not transistors)");
    $display("  f_mhz     p_dbm    in channel 916-928 MHz");
    for (int n = -40; n <= 40; n++) begin
      f = n / (period * 1e-9);
      re = 0.0;
      im = 0.0;
      count = 0;
      foreach (times[i])
        if (times[i] >= t0 && times[i] < t1) begin
          arg = 2.0 * PI * f * times[i] * 1e-9;
          re += envelope[i] * $cos(arg);
          im -= envelope[i] * $sin(arg);
          count++;
        end
      re /= count;
      im /= count;
      line_w = (re * re + im * im) / (2.0 * R_LOAD);
      if (F_RF + f >= 916.0e6 && F_RF + f <= 928.0e6) inside_w += line_w;
      if (n >= -8 && n <= 8)
        $display("  %7.2f  %8.2f    %s", (F_RF + f) / 1e6,
                 (line_w > 0.0) ? 10.0 * $log10(line_w / 1e-3) : -200.0,
                 (F_RF + f >= 916.0e6 && F_RF + f <= 928.0e6) ? "yes" : "no");
    end
    if (total_w <= 0.0) fail("no RF power for the spectrum");
    else $display("chan_share_pct = %0.4f", 100.0 * inside_w / total_w);
  endtask

endmodule
