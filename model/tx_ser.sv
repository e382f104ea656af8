// tx_ser.sv -- one bit's ser4 pair and grs_predrv's 2:1 selection, as events on the line.
// ser4 captures the word d[7:0] (and the driver enable) on the TX ck250 rise (ph = 0); the even
// tree sends d0 d2 d4 d6 while ck1g is high, the odd tree d1 d3 d5 d7 while ck1g is low, one
// word a ck250 period, d0 in the first ck1g high after the capture (ph = 2). Each ck1g edge is
// a UI boundary: the source steps drv_delay_s after it (drv_delay_s: TX ck1g 50% crossing to
// the source's step, from the driver bench).
`timescale 1ps/1fs
module tx_ser (
  input  logic       ck1g_i,
  input  logic [2:0] ph_i,
  input  longint     n_i,
  input  logic [7:0] d_i,
  input  logic       en_i,
  output real        t_k_o,      // UI boundary at the line-side source (ps)
  output logic       b_o,        // the bit of the UI starting at t_k
  output logic       en_o,       // driver enabled in that UI
  output longint     k_o         // UI count: changes once a UI (the event)
);
  logic [7:0] cur, prev;
  logic en_cur, en_prev;
  initial begin
    cur = '0;
    prev = '0;
    en_cur = 0;
    en_prev = 0;
    k_o = -1;
    t_k_o = 0.0;
    b_o = 0;
    en_o = 0;
  end
  always @(ck1g_i) begin
    if (ph_i == 0) begin
      prev = cur;
      en_prev = en_cur;
      cur = d_i;
      en_cur = en_i;
    end
    // ph 2..7: d0..d5 of the word taken at ph 0; ph 0, 1: d6, d7 of the word before
    if (ph_i >= 2) begin
      b_o = cur[ph_i - 2];
      en_o = en_cur;
    end else begin
      b_o = prev[ph_i + 6];
      en_o = en_prev;
    end
    t_k_o = lane_pkg::TX0_PS + real'(n_i) * lane_pkg::UI_PS + lane_pkg::drv_delay_ps;
    k_o = n_i;
  end
endmodule
