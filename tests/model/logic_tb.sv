// ------------------------------------------------------------------
// logic_tb.sv  self-checking bench of the logic around the model
// ------------------------------------------------------------------
// Each case of +cases=FILE is a seeded stream at one M, with CODE
// changed at random BCLK rises. DATA and CODE move 1 ns after a BCLK
// rise, or before release, and apply to the next sample.
`timescale 1ns / 1ps

module logic_tb;

  localparam real T        = 166.666;   // REF period, whole ps
  localparam real HOLD_OFF = 3.0 * T;   // release to the first sample, at least
  localparam int  FIRST_RISE = 5;       // REF rises, release to the first BCLK
  localparam int  ARM_RISE   = 2;       // REF rises, release to arm
  localparam real WAKE_MAX = 2000.0;    // the specification's wake-up limit
  localparam real TOL_NS   = 0.5;       // envelope steps are 0.25 ns
  localparam real TOL_DB   = 0.01;
  localparam real TOL_AVG  = 0.01;

  logic       refclk = 1'b0, rst_n = 1'b1, pd = 1'b0, rfin_on = 1'b1;
  logic       data = 1'b0;
  logic [4:0] m    = 5'd2;
  logic [3:0] code = 4'd15;
  logic       bclk;
  real        env_v, pout_w, pulse_dbm, t_start_ns, width_ns, p_vdda_w, t_wake_ns;
  int         failures = 0, checks = 0;

  serpa_model dut (.refclk, .rst_n, .pd, .data, .m, .code, .rfin_on, .bclk, .env_v, .pout_w,
                   .pulse_dbm, .t_start_ns, .width_ns, .p_vdda_w, .t_wake_ns);
  serpa_meter meter (.p_w(p_vdda_w));

  always #(T / 2.0) refclk = ~refclk;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("  miss: %s", what);
    end
  endtask

  // ---- expected values, read on their own from the parameter file ------
  real p_code_w [0:15];
  real e_code_j [0:15];
  real p_idle_w, p_armed_w;

  initial begin : load
    string path, line, name;
    real   value;
    int    fd, k;
    path = "serpa_model.par";
    void'($value$plusargs("serpa_params=%s", path));
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "logic_tb: no parameter file %s", path);
    while ($fgets(line, fd))
      if ($sscanf(line, "%s %f", name, value) == 2) begin
        if ($sscanf(name, "p_code%d_w", k) == 1) p_code_w[k] = value;
        if ($sscanf(name, "e_code%d_j", k) == 1) e_code_j[k] = value;
        if (name == "p_idle_w") p_idle_w = value;
        if (name == "p_armed_w") p_armed_w = value;
      end
    $fclose(fd);
  end


  // ---- one case ------------------------------------------------------
  // Bit n is presented before sample n; its code goes with it. In each
  // slot the envelope is watched: a one gives exactly one pulse whose
  // 50% width is one REF period and whose settled power is its code's,
  // and a zero gives no envelope at all.
  bit       bits[$];
  int       codes[$];
  real      slot_peak, slot_low_cross, slot_high_cross, slot_level;
  real      prev_slot_env = 0.0;
  int       slot_rises;
  bit       in_slot = 0;
  int       ref_rises = 0;

  // The first sample is taken on the fifth REF rise after release: two
  // rises through the release synchroniser, then three of hold-off. arm
  // rises with the second.
  int arm_rise_at = -1;

  always @(posedge refclk) ref_rises++;
  always @(posedge dut.arm) if (arm_rise_at < 0) arm_rise_at = ref_rises;

  // supply power while no burst is drawn
  task automatic check_standing(input string name, input int n, input int k, input bit armed);
    real want;
    want = armed ? p_armed_w : p_idle_w;
    check(dut.arm === armed,
          $sformatf("%s: bit %0d, REF period %0d, arm %b, not %b", name, n, k, dut.arm, armed));
    check($abs(p_vdda_w - want) <= 1e-6 * want,
          $sformatf("%s: bit %0d, REF period %0d, supply %g W, not %g W", name, n, k, p_vdda_w,
                    want));
  endtask

  always @(env_v) if (in_slot) begin
    if (env_v > slot_peak) slot_peak = env_v;
    if (slot_level > 0.0) begin
      if (prev_slot_env < slot_level && env_v >= slot_level) begin
        slot_rises++;
        slot_low_cross = $realtime;
      end
      if (prev_slot_env >= slot_level && env_v < slot_level) slot_high_cross = $realtime;
    end
    prev_slot_env = env_v;
  end

  task automatic run_case(input string name, input int seed, input int mm, input int count,
                          input int change_pct);
    int      state, n, c, fails_before, rises_at_release, armed_periods;
    real     t_release, t_bclk, t_first, e0, t0, e_expected, p_watch;
    real     mid_w, width;
    bit      next_bit;


    fails_before = failures;
    state = seed;
    bits.delete();
    codes.delete();
    c = 15;
    for (int i = 0; i < count; i++) begin
      bits.push_back((i == 0) ? 1'b1 : $random(state) & 1);
      if (i == 0 || (($random(state) & 32'h7fff_ffff) % 100) < change_pct)
        c = 1 + (($random(state) & 32'h7fff_ffff) % 15);
      codes.push_back(c);
    end

    // release, with bit 0 and its code presented
    @(posedge refclk); #5.0;
    pd   = 1'b1;
    m    = mm;
    data = bits[0];
    code = codes[0];
    repeat (2) @(posedge refclk);
    #5.0 pd = 1'b0;
    t_release = $realtime;
    rises_at_release = ref_rises;
    arm_rise_at = -1;
    armed_periods = 0;

    e_expected = 0.0;
    for (n = 0; n < count; n++) begin
      @(posedge bclk);
      t_bclk = $realtime;
      if (n == 0) begin
        check(t_bclk - t_release >= HOLD_OFF,
              $sformatf("%s: first sample %0.1f ns after release, inside the hold-off", name,
                        t_bclk - t_release));
        check(ref_rises - rises_at_release == FIRST_RISE,
              $sformatf("%s: first sample on REF rise %0d after release, not %0d", name,
                        ref_rises - rises_at_release, FIRST_RISE));
        check(arm_rise_at - rises_at_release == ARM_RISE,
              $sformatf("%s: arm rose on REF rise %0d after release, not %0d", name,
                        arm_rise_at - rises_at_release, ARM_RISE));
        e0 = meter.joules();
        t0 = t_bclk;
      end else begin
        check(t_bclk - t0 > (n * mm * T) - 0.01 && t_bclk - t0 < (n * mm * T) + 0.01,
              $sformatf("%s: bclk rise %0d at %0.3f ns, not %0d REF periods on", name, n,
                        t_bclk - t0, n * mm));
      end

      // next bit and code, one bit ahead; the last stays presented
      #1.0;
      if (n + 1 < count) begin
        data = bits[n + 1];
        code = codes[n + 1];
      end
      next_bit = (n + 1 < count) ? bits[n + 1] : bits[count - 1];
      check(dut.arm === bits[n],
            $sformatf("%s: bit %0d, arm %b at its sample", name, n, dut.arm));

      // watch this slot
      slot_peak       = 0.0;
      slot_rises      = 0;
      slot_low_cross  = -1.0;
      slot_high_cross = -1.0;
      slot_level      = bits[n] ? 0.5 * $sqrt(100.0 * p_code_w[codes[n]]) : 1e-12;
      prev_slot_env   = env_v;
      in_slot         = 1;
      #(T / 2.0);
      mid_w = pout_w;
      if (!bits[n]) check_standing(name, n, 0, 1'b0);

      // arm is high in the bit's last REF period only for a next one
      for (int k = 1; k < mm; k++) begin
        @(posedge refclk);
        #(T / 2.0);
        check_standing(name, n, k, (k == mm - 1) && next_bit);
      end
      armed_periods += bits[n] * ((n == 0) ? 1 : 2);
      #(T / 2.0 - 2.0);
      in_slot = 0;

      if (bits[n]) begin
        width = slot_high_cross - slot_low_cross;
        check(slot_rises == 1,
              $sformatf("%s: bit %0d, a one, gives %0d pulses", name, n, slot_rises));
        check(slot_high_cross > 0.0 && width > T - TOL_NS && width < T + TOL_NS,
              $sformatf("%s: bit %0d, pulse of %0.3f ns", name, n, width));
        check(mid_w > 0.0 && $abs(10.0 * $log10(mid_w / p_code_w[codes[n]])) < TOL_DB,
              $sformatf("%s: bit %0d, code %0d, power %g W, not %g W", name, n, codes[n],
                        mid_w, p_code_w[codes[n]]));
        if (n == 0) begin
          t_first = t_start_ns - t_release;
          check(t_first >= HOLD_OFF && t_first <= WAKE_MAX && $abs(t_wake_ns - t_first) < 0.01,
                $sformatf("%s: first pulse %0.1f ns after release, wake-up given as %0.1f ns",
                          name, t_first, t_wake_ns));
        end
        e_expected += e_code_j[codes[n]];
      end else begin
        check(slot_peak == 0.0,
              $sformatf("%s: bit %0d, a zero, shows an envelope of %g V", name, n, slot_peak));
      end
    end

    // average power over the whole stream against the floor, the armed
    // periods and the bursts; the bit after the last is the last again
    @(posedge bclk);
    armed_periods += bits[count - 1];
    p_watch = (meter.joules() - e0) / (($realtime - t0) * 1e-9);
    e_expected = p_idle_w + (armed_periods * T * 1e-9 * (p_armed_w - p_idle_w) + e_expected)
                 / (($realtime - t0) * 1e-9);
    check($abs(p_watch / e_expected - 1.0) < TOL_AVG,
          $sformatf("%s: average power %g W, not %g W", name, p_watch, e_expected));
    $display("TEST %s %s  (M = %0d, %0d bits, %0d checks failed, %0.4f mW)", name,
             (failures == fails_before) ? "PASS" : "FAIL", mm, count, failures - fails_before,
             1e3 * p_watch);
  endtask

  initial begin
    string path, line, name;
    int    fd, seed, mm, count, change_pct, cases;
    #1.0 pd = 1'b1;                              // a clear edge after time 0
    path = "tests/cases/model/logic_tb.cases";
    void'($value$plusargs("cases=%s", path));
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "logic_tb: no case file %s", path);
    cases = 0;
    while ($fgets(line, fd)) begin
      if (line.len() == 0 || line[0] == "#") continue;
      if ($sscanf(line, "%s %d %d %d %d", name, seed, mm, count, change_pct) == 5) begin
        run_case(name, seed, mm, count, change_pct);
        cases++;
      end
    end
    $fclose(fd);
    if (cases == 0) failures++;
    $display("cases = %0d", cases);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
