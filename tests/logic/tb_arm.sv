// ------------------------------------------------------------------
// tb_arm.sv  arm against its REF edge count
// ------------------------------------------------------------------
// DATA and M come from the bench, not from serpa_src, so that each
// pattern and M change is set bit by bit.
`timescale 1ns / 1ps

module tb_arm;

  localparam real T   = 166.666;      // REF period, whole ps
  localparam real TOL = 0.01;

  logic       refclk = 1'b0, rst_n = 1'b1, pd = 1'b0, data = 1'b0;
  logic [4:0] m      = 5'd2;
  logic [3:0] code   = 4'd15;
  logic       rz, bclk, arm;
  logic [3:0] code_q;
  int         fails  = 0, total_fails = 0;
  real        t_edge = -1.0, t_clr = -1.0;

  serpa_rz dut (.refclk, .rst_n, .pd, .data, .m, .code, .rz, .code_q, .bclk, .arm);

  always #(T / 2.0) refclk = ~refclk;
  always @(posedge refclk) t_edge = $realtime;

  task automatic check(input bit ok, input string what);
    if (!ok) begin
      fails++;
      $display("  miss at %0.3f ns: %s", $realtime, what);
    end
  endtask

  // arm moves only at a REF edge or at a clear
  always @(arm)
    if ($realtime > 0.0)
      check($realtime == t_edge || $realtime == t_clr, "arm moved between REF edges");

  // ---- stream ----------------------------------------------------------
  bit  bits[$];
  int  ms[$];
  int  sent    = 0;
  bit  driving = 1'b0;
  bit  m_late  = 1'b0;        // write M inside the bit, after its arm edge

  function automatic int clamp(input int mm);
    return (mm < 2) ? 2 : (mm > 20) ? 20 : mm;
  endfunction

  // next bit a whole bit ahead; M at the same time or later in the bit
  always @(posedge bclk) if (driving) begin
    sent++;
    #1.0;
    data = (sent < bits.size()) ? bits[sent] : 1'b0;
    if (!m_late && sent < ms.size()) m = ms[sent];
    if (m_late && sent < ms.size()) begin
      #(T + 20.0);
      m = ms[sent];
    end
  end

  // ---- one case ----------------------------------------------------------
  // cut: 0 runs the whole stream; otherwise PD (use_rst 0) or RST_N
  // (use_rst 1) clears the logic 0.4 REF periods after that rise
  task automatic run(input string name, input bit late, input real phase, input int cut,
                     input bit use_rst);
    int  samples[$];
    int  last, ones, armed_live, pulses;
    bit  want_arm, want_rz;

    fails   = 0;
    m_late  = late;
    driving = 1'b0;
    sent    = 0;
    @(posedge refclk); #5.0;
    t_clr = $realtime;
    pd    = 1'b1;
    data  = bits[0];
    m     = ms[0];
    #0.001;
    check(arm === 1'b0, "arm not cleared by PD");

    // REF rises counted from release: the first sample is rise 5, and bit
    // n lasts M'(n) rises
    samples.push_back(5);
    for (int n = 1; n < bits.size(); n++) samples.push_back(samples[n - 1] + clamp(ms[n - 1]));
    last = samples[bits.size() - 1] + clamp(ms[bits.size() - 1]);
    if (cut > 0 && cut < last) last = cut;
    ones = 0;
    foreach (bits[n]) if (samples[n] <= last) ones += bits[n];

    repeat (2) @(posedge refclk);
    #phase;
    driving = 1'b1;
    pd      = 1'b0;
    armed_live = 0;
    pulses     = 0;
    for (int e = 1; e <= last; e++) begin
      @(posedge refclk); #TOL;

      // hold-off, then the rise before each one's sample and the sample
      want_arm = (e >= 2 && e <= 4);
      want_rz  = 1'b0;
      foreach (bits[n])
        if (bits[n] && (e == samples[n] - 1 || e == samples[n])) begin
          want_arm = 1'b1;
          if (e == samples[n]) want_rz = 1'b1;
        end
      check(arm === want_arm, $sformatf("rise %0d: arm %b, not %b", e, arm, want_arm));
      check(rz === want_rz, $sformatf("rise %0d: rz %b, not %b", e, rz, want_rz));
      if (rz === 1'b1) check(arm === 1'b1, $sformatf("rise %0d: rz without arm", e));
      if (e >= 5 && arm === 1'b1) armed_live++;
      if (rz === 1'b1) pulses++;
    end

    // the edge before the first sample lies in the hold-off
    if (cut == 0)
      check(armed_live == 2 * ones - bits[0],
            $sformatf("%0d armed periods after the hold-off for %0d ones", armed_live, ones));

    if (cut > 0) begin
      #(0.4 * T - TOL);
      t_clr = $realtime;
      if (use_rst) rst_n = 1'b0;
      else         pd    = 1'b1;
      #0.001;
      check(arm === 1'b0 && rz === 1'b0, "arm or rz not cleared at once");
      repeat (3) begin
        @(posedge refclk); #TOL;
        check(arm === 1'b0 && rz === 1'b0, "arm or rz in clear");
      end
      pd    = 1'b1;
      rst_n = 1'b1;
    end
    driving = 1'b0;
    $display("TEST %s %s  (%0d ones, %0d pulses, %0d armed REF periods after the hold-off)",
             name, fails ? "FAIL" : "PASS", ones, pulses, armed_live);
    total_fails += fails;
  endtask

  task automatic stream(input string pattern, input int mm);
    bits.delete();
    ms.delete();
    for (int i = 0; i < pattern.len(); i++) begin
      bits.push_back(pattern[i] == "1");
      ms.push_back(mm);
    end
  endtask

  initial begin
    #1.0;                                          // a clear edge after time 0
    t_clr = $realtime;
    pd    = 1'b1;
    #(2.0 * T);

    stream("111111111111", 2);
    run("arm_m2_ones", 1'b0, 3.0, 0, 1'b0);
    stream("1010101010101010", 2);
    run("arm_m2_1010", 1'b0, 120.0, 0, 1'b0);
    stream("1011001010110010", 3);
    run("arm_m3", 1'b0, 60.0, 0, 1'b0);
    stream("110100", 20);
    run("arm_m20", 1'b0, 150.0, 0, 1'b0);
    stream("0000000000", 4);
    run("arm_zeros", 1'b0, 10.0, 0, 1'b0);
    stream("0111011100", 5);
    run("arm_ones_in_a_row_m5", 1'b0, 80.0, 0, 1'b0);
    stream("0110010110", 1);
    run("arm_clamp_m1", 1'b0, 30.0, 0, 1'b0);

    // M written at bclk, then inside the bit after its arm edge
    stream("1111011101101", 5);
    foreach (ms[n]) ms[n] = (n < 3) ? 5 : (n < 7) ? 2 : (n < 10) ? 7 : 3;
    run("arm_m_change", 1'b0, 40.0, 0, 1'b0);
    run("arm_m_change_late", 1'b1, 90.0, 0, 1'b0);

    // PD through the period before a sample, and during a pulse
    stream("1101", 4);
    run("arm_pd_ahead", 1'b0, 20.0, 8, 1'b0);
    stream("1101", 2);
    run("arm_pd_pulse", 1'b0, 20.0, 7, 1'b0);
    stream("1011", 3);
    run("arm_rst_n_ahead", 1'b0, 20.0, 10, 1'b1);
    stream("1111", 2);
    run("arm_pd_hold_off", 1'b0, 20.0, 3, 1'b0);
    $finish;
  end

endmodule
