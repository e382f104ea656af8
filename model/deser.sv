// deser.sv -- one bit's two deser4 and its deser_ld (R1, C1), as spice/rx/deser4.spice and
// spice/rx/deser_ld.spice build them.
// Both 1:4 shift registers shift on the CKd rise: the even one takes the even slicer's held
// decision (made at the CKd rise before), the odd one the odd slicer's (made at the CKdb rise
// before). When ld is high at a CKd rise the outputs take the four bits shifted in before it,
// d0 the oldest: rx_q = e0 o0 e1 o1 e2 o2 e3 o3 (index 0 = e0).
// deser_ld: a CKd flop f1 samples the RX ck250 delayed by D_LD; f2, f3 follow it; while align
// is high, at the CKd rise where f2 & !f3 the Johnson counter g (00 01 11 10) is loaded with 00;
// ld is registered from g = 01. The outputs then change at t1 + 5 CKd periods + T_CQ, t1 the
// CKd rise where f1 first sees ck250 high: 1 + D_LD + T_CQ to 2 + D_LD + T_CQ ns after the ck250
// rise. While align is low the counter runs free and keeps its phase. rst clears every flop.
// D_LD and T_CQ are deser_ld.spice's stated delays at tt (0.3 ns of ck250 delay, 0.15 ns CKd to
// output); they are not parameters of the corner file.
`timescale 1ps/1fs
module deser (
  input  logic        ckd_i,
  input  real         ckd_t_i,
  input  logic        q_e_i,
  input  logic        q_o_i,
  input  real         ck250_rise_t_i,
  input  real         ck250_fall_t_i,
  input  logic        align_i,
  input  logic        rst_i,
  output logic [7:0]  rx_q_o
);
  localparam real D_LD = 300.0;
  localparam real T_CQ = 150.0;
  logic [3:0] sr_e, sr_o;          // index 3 the newest
  logic f1, f2, f3, ld;
  int g;                           // Johnson state 00, 01, 11, 10 as 0, 1, 2, 3
  bit aligned = 0;                 // align has been high since the last reset
  longint n_loads = 0;
  longint n_handoff_viol = 0;      // word changes outside 1.0-3.2 ns after a ck250 rise
  real last_change_ps = 0.0;       // last word change after its ck250 rise (ps)

  initial begin
    sr_e = '0;
    sr_o = '0;
    {f1, f2, f3, ld} = '0;
    g = 0;
    rx_q_o = '0;
  end

  // ck250 level at time t (the last rise and fall are both known and at most 2 ns old)
  function automatic logic ck250_at(real t);
    if (ck250_rise_t_i <= t && ck250_fall_t_i <= t) return ck250_rise_t_i > ck250_fall_t_i;
    if (ck250_rise_t_i > t) return 0;
    return 1;
  endfunction

  always @(posedge ckd_i or posedge rst_i) begin
    logic f1n, ldn;
    int gn;
    if (rst_i) begin
      {f1, f2, f3, ld} = '0;
      g = 0;
      aligned = 0;
    end else begin
      real t_ch;
      // deser4: load on ld (values before this edge), then shift
      if (ld) begin
        logic [7:0] w;
        for (int k = 0; k < 4; k++) begin
          w[2 * k] = sr_e[k];
          w[2 * k + 1] = sr_o[k];
        end
        t_ch = ckd_t_i + T_CQ;
        rx_q_o <= #(longint'($floor(t_ch)) - $time) w;
        n_loads++;
        last_change_ps = t_ch - ck250_rise_t_i;
        if (aligned && !align_i && (last_change_ps < 1000.0 || last_change_ps > 3200.0))
          n_handoff_viol++;
      end
      sr_e = {q_e_i, sr_e[3:1]};
      sr_o = {q_o_i, sr_o[3:1]};
      // deser_ld
      f1n = ck250_at(ckd_t_i - D_LD);
      gn = (f2 && !f3 && align_i) ? 0 : (g + 1) % 4;
      ldn = (g == 1);
      f3 = f2;
      f2 = f1;
      f1 = f1n;
      g = gn;
      ld = ldn;
      if (align_i) aligned = 1;
    end
  end
endmodule
