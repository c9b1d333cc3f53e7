// ------------------------------------------------------------------
// logic_reset.sv  unknown outputs after reset, in Icarus
// ------------------------------------------------------------------
// Every input driven from time 0; RST_N low, then released, then a
// PD cycle. At each REF edge from the clear on, counts the output
// bits (rz, bclk, arm, code_q) that are X or Z.
`timescale 1ns / 1ps

module logic_reset;

  localparam real T = 166.666;

  logic       refclk = 1'b0, rst_n = 1'b0, pd = 1'b0, data = 1'b1;
  logic [4:0] m      = 5'd2;
  logic [3:0] code   = 4'd10;
  logic       rz, bclk, arm;
  logic [3:0] code_q;
  int         unknown = 0, edges = 0;

  serpa_rz dut (.refclk, .rst_n, .pd, .data, .m, .code, .rz, .code_q, .bclk, .arm);

  always #(T / 2.0) refclk = ~refclk;
  always @(posedge bclk) data = ~data;

  always @(posedge refclk) begin
    #0.01;
    edges++;
    foreach (code_q[i]) unknown += $isunknown(code_q[i]);
    unknown += $isunknown(rz) + $isunknown(bclk) + $isunknown(arm);
  end

  initial begin
    #(1.3 * T) rst_n = 1'b1;
    #(8.0 * T) pd    = 1'b1;
    #(2.4 * T) pd    = 1'b0;
    #(8.0 * T);
    $display("edges = %0d", edges);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
