// ------------------------------------------------------------------
// serpa_meter.sv  supply energy of the model, for its benches
// ------------------------------------------------------------------
// The model's supply power is piecewise constant, so summing it at
// each change is exact.
`timescale 1ns / 1ps

module serpa_meter (
    input real p_w
);

  real energy = 0.0, p_last = 0.0, t_last = 0.0;

  always @(p_w) begin
    energy = energy + p_last * ($realtime - t_last) * 1e-9;
    p_last = p_w;
    t_last = $realtime;
  end

  // joules drawn up to now
  function automatic real joules();
    return energy + p_last * ($realtime - t_last) * 1e-9;
  endfunction

endmodule
