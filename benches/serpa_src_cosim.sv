// ------------------------------------------------------------------
// serpa_src_cosim.sv  serpa_src as one vector in, one out
// ------------------------------------------------------------------
// For d_cosim through Verilator; first listed node is the MSB:
//   in  [bclk rst_n pd s1 s0]
//   out [data]
`timescale 1ns / 1ps

module serpa_src_cosim (
    input  logic [4:0] vin,
    output logic [0:0] vout
);

  serpa_src u_src (
      .bclk  (vin[4]),
      .rst_n (vin[3]),
      .pd    (vin[2]),
      .sel   (vin[1:0]),
      .data  (vout[0])
  );

endmodule
