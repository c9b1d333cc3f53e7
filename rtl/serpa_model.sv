// ------------------------------------------------------------------
// serpa_model.sv  timed real-number model of the Serpa macro
// ------------------------------------------------------------------
// The RF output is an envelope A(t) on the 922 MHz carrier into 50 ohm,
// so its power is A^2 / 2R. Every pulse holds the power P(k) of its
// code k, with straight edges whose 10-90% times are the transistors'.
// The analog supply draws P_idle while arm is low and P_armed while it
// is high, plus the burst energy E(k) spread over each pulse. A one is
// armed for two REF periods, so
//   P_avg = P_idle + E_one * (ones per second)
//   E_one = 2 T_REF (P_armed - P_idle) + E(k)
`timescale 1ns / 1ps

module serpa_model #(
    parameter string PARAMS = "serpa_model.par"   // +serpa_params=FILE overrides
) (
    input  logic       refclk,
    input  logic       rst_n,
    input  logic       pd,
    input  logic       data,
    input  logic [4:0] m,
    input  logic [3:0] code,
    input  logic       rfin_on,     // carrier present at RFIN
    output logic       bclk,
    output real        env_v,       // RF envelope at RFOUT, peak V
    output real        pout_w,      // envelope power, W
    output real        pulse_dbm,   // settled power of the latest pulse
    output real        t_start_ns,  // its 50% rising crossing
    output real        width_ns,    // its 50% width
    output real        p_vdda_w,    // analog supply power
    output real        t_wake_ns    // PD release to the first pulse
);

  localparam real R_LOAD  = 50.0;
  localparam real STEP_NS = 0.25;    // envelope edge resolution
  localparam real NO_DBM  = -200.0;

  // ---- parameters, from the characterisation ------------------------
  real p_code_w [0:15];     // settled pulse power, code k
  real e_code_j [0:15];     // burst energy above the armed power, code k
  real p_idle_w;            // floor, PD and arm low
  real p_armed_w;           // arm high, no burst
  real t_settle_ns;         // first arm rise to settled group lines
  real t_rise_ns;           // envelope 10-90%
  real t_fall_ns;           // envelope 90-10%
  real t_on_ns;             // enable rise to envelope 50%
  real t_off_ns;            // enable fall to envelope 50%
  real ramp_rise, ramp_fall; // whole edges
  real t_on_eff, t_off_eff;  // rz edges to the envelope's 50% crossings

  function automatic void set_value(string name, real value);
    int k;
    if      (name == "p_idle_w")    p_idle_w    = value;
    else if (name == "p_armed_w")   p_armed_w   = value;
    else if (name == "t_settle_ns") t_settle_ns = value;
    else if (name == "t_rise_ns")   t_rise_ns   = value;
    else if (name == "t_fall_ns")   t_fall_ns   = value;
    else if (name == "t_on_ns")     t_on_ns     = value;
    else if (name == "t_off_ns")    t_off_ns    = value;
    else if ($sscanf(name, "p_code%d_w", k) == 1 && k >= 1 && k <= 15) p_code_w[k] = value;
    else if ($sscanf(name, "e_code%d_j", k) == 1 && k >= 1 && k <= 15) e_code_j[k] = value;
  endfunction

  initial begin : load
    string path, line, name;
    real   value;
    int    fd, count;
    path = PARAMS;
    void'($value$plusargs("serpa_params=%s", path));
    for (int k = 0; k <= 15; k++) begin
      p_code_w[k] = -1.0;
      e_code_j[k] = -1.0;
    end
    p_idle_w = -1.0; p_armed_w = -1.0; t_settle_ns = -1.0; t_rise_ns = -1.0;
    t_fall_ns = -1.0; t_on_ns = -1.0; t_off_ns = -1.0;

    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "serpa_model: no parameter file %s", path);
    count = 0;
    while ($fgets(line, fd)) begin
      if (line.len() == 0 || line[0] == "#") continue;
      if ($sscanf(line, "%s %f", name, value) == 2) begin
        set_value(name, value);
        count++;
      end
    end
    $fclose(fd);

    // code 0 turns no leg on
    p_code_w[0] = 0.0;
    e_code_j[0] = 0.0;
    for (int k = 1; k <= 15; k++)
      if (p_code_w[k] <= 0.0 || e_code_j[k] < 0.0)
        $fatal(1, "serpa_model: %s lacks code %0d", path, k);
    if (p_idle_w < 0.0 || p_armed_w < 0.0 || t_settle_ns < 0.0 || t_rise_ns <= 0.0 ||
        t_fall_ns <= 0.0 || t_on_ns < 0.0 || t_off_ns < 0.0)
      $fatal(1, "serpa_model: %s lacks a timing or floor parameter", path);
    ramp_rise = t_rise_ns / 0.8;
    ramp_fall = t_fall_ns / 0.8;
    t_on_eff  = (t_on_ns  > ramp_rise / 2.0) ? t_on_ns  : ramp_rise / 2.0;
    t_off_eff = (t_off_ns > ramp_fall / 2.0) ? t_off_ns : ramp_fall / 2.0;
  end

  // ---- RZ logic, the synthesisable one ------------------------------
  logic       rz, arm;
  logic [3:0] code_q;

  serpa_rz logic_core (.refclk, .rst_n, .pd, .data, .m, .code, .rz, .code_q, .bclk, .arm);

  // ---- wake-up ------------------------------------------------------
  // The bias and buffer start with arm's first rise after PD falls and
  // are ready t_settle later; a pulse before that is not emitted.
  realtime t_release     = 0;
  realtime t_first_arm   = 0;
  bit      first_pending = 1;
  bit      arm_seen      = 0;

  always @(negedge pd) begin
    t_release     = $realtime;
    first_pending = 1;
    arm_seen      = 0;
    t_wake_ns     = -1.0;
  end

  always @(posedge arm)
    if (!arm_seen) begin
      t_first_arm = $realtime;
      arm_seen    = 1;
    end

  function automatic bit awake();
    return !pd && arm_seen && ($realtime - t_first_arm >= t_settle_ns);
  endfunction

  // ---- pulse --------------------------------------------------------
  // A(t) rises as a straight ramp centred on t_on after rz rises and
  // falls as one centred on t_off after rz falls. The ramp of a 10-90%
  // time t_r lasts t_r / 0.8. A ramp never starts before its rz edge,
  // so a delay shorter than half the ramp moves the centre out to it.
  real amplitude = 0.0;
  real e_pulse   = 0.0;
  bit  drawing   = 0;
  int  pulse_id  = 0;

  task automatic ramp(input real from, input real to, input real span, input int id);
    int steps;
    steps = (span / STEP_NS < 1.0) ? 1 : int'(span / STEP_NS);
    for (int i = 1; i <= steps; i++) begin
      #(span / steps);
      if (id != pulse_id) return;
      env_v = (i == steps) ? to : from + (to - from) * i / steps;
    end
  endtask

  always @(posedge rz) begin : emit
    int  k, id;
    realtime t_rz;
    t_rz = $realtime;
    #0;
    k = code_q;
    if (!awake() || !rfin_on) begin
      if (!awake()) $display("serpa_model: pulse at %0.2f ns before the analog is awake", t_rz);
      disable emit;
    end

    pulse_id++;
    id        = pulse_id;
    amplitude = $sqrt(2.0 * R_LOAD * p_code_w[k]);
    e_pulse   = e_code_j[k];

    // rising edge
    #(t_on_eff - ramp_rise / 2.0);
    t_start_ns = t_rz + t_on_eff;
    pulse_dbm  = (p_code_w[k] > 0.0) ? 10.0 * $log10(p_code_w[k] / 1e-3) : NO_DBM;
    if (first_pending) begin
      t_wake_ns     = t_start_ns - t_release;
      first_pending = 0;
    end
    fork
      ramp(env_v, amplitude, ramp_rise, id);
      begin
        #(ramp_rise / 2.0);
        if (id == pulse_id) drawing = 1;
      end
    join

    // falling edge, from rz's fall
    if (rz) @(negedge rz or posedge pd);
    if (pd) disable emit;
    width_ns = $realtime + t_off_eff - t_start_ns;
    #(t_off_eff - ramp_fall / 2.0);
    fork
      ramp(env_v, 0.0, ramp_fall, id);
      begin
        #(ramp_fall / 2.0);
        if (id == pulse_id) drawing = 0;
      end
    join
  end

  always @(posedge pd) begin
    pulse_id++;
    env_v   = 0.0;
    drawing = 0;
  end

  // ---- power --------------------------------------------------------
  // The burst's energy is drawn evenly between its 50% crossings, one
  // REF period apart plus the difference of the two delays, on top of
  // the armed power.
  real t_draw_ns, p_standing_w, p_burst_w;

  always @* begin
    t_draw_ns    = 1.0e3 / 6.0 + t_off_eff - t_on_eff;
    p_standing_w = arm ? p_armed_w : p_idle_w;
    p_burst_w    = drawing ? e_pulse / (t_draw_ns * 1e-9) : 0.0;
    pout_w       = env_v * env_v / (2.0 * R_LOAD);
    p_vdda_w     = pd ? 0.0 : p_standing_w + p_burst_w;
  end

  initial begin
    env_v      = 0.0;
    pulse_dbm  = NO_DBM;
    t_start_ns = -1.0;
    width_ns   = 0.0;
    t_wake_ns  = -1.0;
  end

endmodule
