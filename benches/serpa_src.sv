// ------------------------------------------------------------------
// serpa_src.sv  bench data source, one bit a BCLK rise
// ------------------------------------------------------------------
// Presents bit 0 while cleared (PD high or RST_N low), and steps to
// the next bit on each BCLK rise, a whole bit ahead of the sample.
//   sel 0  all ones
//   sel 1  1010 repeating
//   sel 2  lead-in one, 1011 0010, then zeros
//   sel 3  1011 0010 repeating
`timescale 1ns / 1ps

module serpa_src (
    input  logic       bclk,
    input  logic       rst_n,
    input  logic       pd,
    input  logic [1:0] sel,
    output logic       data
);

  logic        clr_n;
  logic [3:0]  idx_q;               // bit number, MSB first
  logic [15:0] pat;

  assign clr_n = rst_n & ~pd;

  always_comb
    case (sel)
      2'd0:    pat = 16'b1111_1111_1111_1111;
      2'd1:    pat = 16'b1010_1010_1010_1010;
      2'd2:    pat = 16'b1101_1001_0000_0000;
      default: pat = 16'b1011_0010_1011_0010;
    endcase

  // sel 2 stops on its last bit, a zero
  always_ff @(posedge bclk or negedge clr_n)
    if (!clr_n)                                idx_q <= 4'd0;
    else if (!(sel == 2'd2 && idx_q == 4'd15)) idx_q <= idx_q + 4'd1;

  assign data = pat[4'd15 - idx_q];

endmodule
