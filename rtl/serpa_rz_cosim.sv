// ------------------------------------------------------------------
// serpa_rz_cosim.sv  serpa_rz as one vector in, one out
// ------------------------------------------------------------------
// For d_cosim through Verilator (vlnggen reorders ports). d_cosim
// gives its first listed node to the most significant bit:
//   in  [ref rst_n pd data m4 m3 m2 m1 m0 c3 c2 c1 c0]
//   out [rz bclk arm q3 q2 q1 q0]
`timescale 1ns / 1ps

module serpa_rz_cosim (
    input  logic [12:0] vin,
    output logic [6:0]  vout
);

  serpa_rz u_rz (
      .refclk (vin[12]),
      .rst_n  (vin[11]),
      .pd     (vin[10]),
      .data   (vin[9]),
      .m      (vin[8:4]),
      .code   (vin[3:0]),
      .rz     (vout[6]),
      .bclk   (vout[5]),
      .arm    (vout[4]),
      .code_q (vout[3:0])
  );

endmodule
