// ------------------------------------------------------------------
// serpa_rz.sv  RZ gating logic: divider, one-period gate, hold-off
// ------------------------------------------------------------------
// Every register is on REF rising edges; PD and RST_N clear at once.
// Inputs CODE, M and DATA may change only on a BCLK rise or before
// release: each is taken a whole REF period or more later, at an edge
// where rz is low (CODE) or at a bit boundary (M, DATA). arm reads
// DATA one REF period before the sample edge, which that input rule
// makes safe.
`timescale 1ns / 1ps

module serpa_rz (
    input  logic       refclk,      // REF, 6 MHz; ref is a keyword
    input  logic       rst_n,       // async clear, active low
    input  logic       pd,          // async clear, active high
    input  logic       data,        // bit to send, from the source
    input  logic [4:0] m,           // REF periods a bit, clamped 2..20
    input  logic [3:0] code,        // group code
    output logic       rz,          // one REF period high a one
    output logic [3:0] code_q,      // code to the group lines
    output logic       bclk,        // bit strobe, rises at each sample
    output logic       arm          // bias and buffer on, covers rz
);

  localparam logic [4:0] M_MIN = 5'd2;
  localparam logic [4:0] M_MAX = 5'd20;

  // clear
  logic clr_n;
  assign clr_n = rst_n & ~pd;

  // two-flop release
  logic [1:0] sync_q;
  always_ff @(posedge refclk or negedge clr_n)
    if (!clr_n) sync_q <= 2'b00;
    else        sync_q <= {sync_q[0], 1'b1};

  // hold-off: 0 and 1 wait, 2 starts, 3 runs
  logic [1:0] hold_q;
  logic       run, start, live;
  assign run   = sync_q[1];
  assign live  = (hold_q == 2'd3);
  assign start = run & (hold_q == 2'd2);

  always_ff @(posedge refclk or negedge clr_n)
    if (!clr_n)            hold_q <= 2'd0;
    else if (run && !live) hold_q <= hold_q + 2'd1;

  // bit counter, 0..M'-1
  logic [4:0] cnt_q, m_q, m_clamp;
  logic       wrap, fall;
  assign m_clamp = (m < M_MIN) ? M_MIN : (m > M_MAX) ? M_MAX : m;
  assign wrap    = start | (live & (cnt_q == m_q - 5'd1));
  assign fall    = live & (cnt_q == 5'd0);

  always_ff @(posedge refclk or negedge clr_n)
    if (!clr_n) begin
      cnt_q <= 5'd0;
      m_q   <= 5'd0;                    // loaded at the first sample
    end else if (wrap) begin
      cnt_q <= 5'd0;
      m_q   <= m_clamp;                 // M only at a bit boundary
    end else if (live) begin
      cnt_q <= cnt_q + 5'd1;
    end

  // gate and strobe
  always_ff @(posedge refclk or negedge clr_n)
    if (!clr_n) begin
      rz   <= 1'b0;
      bclk <= 1'b0;
    end else begin
      rz   <= wrap & data;
      bclk <= wrap;
    end

  // arm
  // arm samples the synchroniser's first stage beside the second, so it
  // rises with run, three REF periods before the first sample. That node
  // has had a whole REF period to resolve. arm then covers each one from
  // the edge before its sample edge to the edge where its rz falls. At
  // M = 2 that edge is also the next bit's edge before its sample, so
  // ones in a row keep arm high.
  logic settle, ahead;
  assign settle = sync_q[0] & ~live & ~start;
  assign ahead  = live & (cnt_q == m_q - 5'd2);

  always_ff @(posedge refclk or negedge clr_n)
    if (!clr_n) arm <= 1'b0;
    else        arm <= settle | (data & (wrap | ahead));

  // code: in hold-off, and where rz falls
  always_ff @(posedge refclk or negedge clr_n)
    if (!clr_n)                         code_q <= 4'd0;
    else if ((!live && !start) || fall) code_q <= code;

endmodule
